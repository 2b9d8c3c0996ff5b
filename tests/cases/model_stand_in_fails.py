# test input for tests/test_model_characterise.py: a model run that prints a figure and then fails
import sys
print("ripple_mv = 3.0")
print("run_model: no fixed lag", file=sys.stderr)
sys.exit(1)
