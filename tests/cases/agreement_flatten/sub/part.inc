* included part, with a model path under the project root
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/x.vvp"]
r1 a 0 1k
.end
