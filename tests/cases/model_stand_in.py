# test input for tests/test_model_characterise.py: a model run that prints its figures
import sys
print("ripple_mv = 3.25")
print("vos = " + sys.argv[sys.argv.index("--vos") + 1])
