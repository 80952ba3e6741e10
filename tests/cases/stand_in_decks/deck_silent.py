# A deliberate test stand-in for the kit's run_drc.py / run_lvs.py, not a deck: it checks
# nothing, writes nothing and exits 0, as a deck that stops early without a report might.
# tests/test_23_signoff_cli.py points the sign-off commands at it.
import sys

sys.exit(0)
