* test deck for tests/test_model_characterise.py: includes a copy of a leaf cell
.include sub/leaf.inc
.end
