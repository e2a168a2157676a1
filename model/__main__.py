# ==============================================================================
# __main__.py    model bench and model records
# ==============================================================================

import sys

from . import bench, draws, eye, node, record

COMMANDS = {"bench": bench.main, "inl": record.main, "surface": record.surface_main,
            "statistics": draws.statistics_main, "draws": draws.main, "eye": eye.main, "four_taps": node.main}

if len(sys.argv) < 2 or sys.argv[1] not in COMMANDS:
    sys.exit(f"usage: python3 -m model {{{','.join(COMMANDS)}}} ...")
sys.exit(COMMANDS[sys.argv[1]](sys.argv[2:]))
