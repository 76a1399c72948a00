"""A block bench: its own trim search at 27 C and 1.2 V, then its decks at the corner."""

import sys

from spice import main

# bench: (decks, {printed figure: figure of the decks})
BENCHES = {
    "gain": (["int1_gain"], {"inv_gain_db": "inv_gain_db", "inv_gain_hi_db": "inv_gain_hi_db"}),
    "settle": (["settle"], {name: name for name in ("t_settle_ns", "t_settle_1fs_ns", "step_fs", "sign_ok")}),
    "stab1": (["int1_ac", "cm"], {"pm_deg": "pm_deg", "cm_settle_cycles": "cm1_settle_cycles", "kc": "cm1_kc",
                                  "kq": "cm1_kq", "cm_leak_mv": "cm1_leak_mv"}),
    "stab2": (["int2_ac", "int2_gain", "cm"], {"pm_deg": "pm_deg", "cm_settle_cycles": "cm2_settle_cycles",
                                               "kc": "cm2_kc", "kq": "cm2_kq", "cm_leak_mv": "cm2_leak_mv",
                                               "inv2_gain_db": "inv2_gain_db", "int2_current_ua": "int2_current_ua",
                                               "int2_vcf_mv": "int2_vcf_mv"}),
}

if __name__ == "__main__":
    decks, keep = BENCHES[sys.argv[1]]
    sys.exit(main(sys.argv[1], decks, keep))
