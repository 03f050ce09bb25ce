#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hayret import stimulus  # noqa: E402

PROGRAMS = {"rw": stimulus.rw_program, "standby": stimulus.standby_program,
            "energy": stimulus.energy_program, "power": stimulus.power_program,
            "startup": stimulus.startup_program,
            "same_address": stimulus.same_address_program}


def main(out_dir):
    for name, make in PROGRAMS.items():
        (Path(out_dir) / f"{name}.sp").write_text(stimulus.stimulus_deck(make(), name))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/stim")
