"""A block bench: its own trim search at 27 C and 1.2 V, then its decks at the corner."""

import sys

from spice import main

# bench: (decks, {printed figure: figure of the decks})
BENCHES = {
    "gain": (["int1_ac"], {"inv_gain_db": "inv_gain_db", "inv_gain_hi_db": "inv_gain_hi_db"}),
    "settle": (["settle"], {name: name for name in ("t_settle_ns", "t_settle_1fs_ns", "step_fs", "sign_ok")}),
    "stab1": (["int1_ac", "cm"], {"pm_deg": "pm_deg", "cm_settle_cycles": "cm1_settle_cycles",
                                  "cm_loop_gain": "cm1_loop_gain"}),
    "stab2": (["int2_ac", "cm"], {"pm_deg": "pm_deg", "cm_settle_cycles": "cm2_settle_cycles",
                                  "cm_loop_gain": "cm2_loop_gain"}),
}

if __name__ == "__main__":
    decks, keep = BENCHES[sys.argv[1]]
    sys.exit(main(sys.argv[1], decks, keep))
