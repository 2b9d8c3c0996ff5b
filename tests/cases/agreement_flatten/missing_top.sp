* test deck for tests/test_model_characterise.py: includes a file that does not exist
.include sub/none.inc
.end
