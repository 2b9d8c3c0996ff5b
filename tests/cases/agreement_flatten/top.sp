* test deck for tests/test_model_characterise.py
.param a=1
.include sub/part.inc
.control
echo done
.endc
.end
