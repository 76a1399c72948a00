# VCM: the summer's resets on a node of their own

The main divider used to draw 20 uA because the summer's resets dumped the comparator's kickback into
VCM. The summer's top- and bottom-plate resets now go to vcms, a second output of the vcm block, and
the main divider runs at 5 uA.

| Port | Use |
|---|---|
| en | both dividers on |
| rst | the integrators' reset (int_rst); boosts VCM and ties vcms to it |
| out | VCM: integrator reset, common-mode loop references, Ccm and int2's sampling caps |
| outs | vcms: the summer's resets, and through the summer the comparator's input common mode |

| Part | Size | Reason |
|---|---|---|
| main divider | 4 x rppd 0.5 x 116.5 um, 2 x 120 kOhm, 5.0 uA | 60 kOhm source: the 22 nA that the common-mode bench draws through Ccm moves VCM by 1.3 mV |
| reset boost | 2 x rppd 0.5 x 58 um, 2 x 30 kOhm, 20 uA in reset only | the preset inverters put their current difference into VCM, 0.3 uA at ss_cold in steady state and far more while the bias starts |
| vcms divider | 4 x rhigh 0.5 x 101.4 um, 2 x 600 kOhm, 0.9 uA | the kickback, about 0.1 uA, moves only the comparator's input common mode |
| tie | tgate 1u/2u on the boost | in reset vcms settles with VCM |
| decoupling | 2 x cap_cmim 44.7 x 44.7 um, 3 pF each | VCM 0.2 us with its divider; vcms steps of about 7 mV a cycle |

The aim was 2 to 4 uA for both dividers. The main divider can't go below about 5 uA: the common-mode
rows hold the integrators' output common mode to VDD/2, and the leak that the common-mode bench draws
from int1's virtual grounds (10 nA a side, carried back by Ccm from VCM) shifts VCM by 22 nA times the
divider's source resistance. At ss_cold the first integrator's output common mode already sits 4.3 mV
below VDD/2 in the cycles after the kick, against the 5 mV of int1_cm_stability, so a 100 kOhm source
(3 uA) would break the row.

rhigh suits vcms and not VCM. Its sheet resistance spans 1020 to 1700 Ohm over the resistor corners
and it has a temperature coefficient of -2300 ppm/K, so the vcms divider's source resistance rises by
about 45 % at ss_cold. That only moves the comparator's common mode. Its 1/f noise is ten times
rppd's, and common to both comparator inputs.

## Start-up bench with the summer on copy b

The startup bench carries the summer and the comparator on copy b, so that vcms sees the kickback
while the clock runs. The first run then failed at tt with no operating point ('Transient op failed,
timestep too small'), since the summer's top plates float in phi1. `.option rshunt=1e12` fixed it,
as on the other switched-capacitor benches. The two parts add about 47 s to the bench's first run at
tt (116 s against 69 s).
