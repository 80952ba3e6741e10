# A deliberate test stand-in for the kit's run_drc.py / run_lvs.py, not a deck: it checks
# nothing, writes no report, prints one error line and exits 1, as a deck that crashes
# does. tests/test_23_signoff_cli.py points the sign-off commands at it.
import sys

print("ERROR: planted: this stand-in deck fails")
sys.exit(1)
