# int1 layout: topmetal1 tabs missed the top plates of the smaller MIMs

The first DRC of layout/int1.py (`signoff run signoff/int1.toml --only drc`) reported TM1.b
(topmetal1 space or notch, 1.64 um) at four places: the tabs that bring the top plates of the 20 um
refresh cap and the 3.6 um sense cap down to metal5, on both halves.

Cause: the kit's cmim PCell draws its topmetal1 plate 0.04 um outside the MIM for the 10 um array unit,
but 0.54 to 0.55 um inside the MIM for the 3.6 um and 20 um sizes looked at. The tabs ended 0.5 um
inside the MIM edge, so a gap of 0.04 to 0.05 um was left between tab and plate.

Fix: each tab runs 1.5 um into the MIM (up to the plate's far edge on a cap shorter than that) and lies
within the plate's width. DRC then passed.
