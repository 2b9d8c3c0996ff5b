* convert_reversed: as convert, with pol high from reset, so drive and feedback are both reversed
.param vos_mv=16 amp_uv=500 rrl_level=1 pol_level=1 refs_level=1 step_mv=0 step_at=1
.include readout_bench.inc
.options bypass=0 reltol=2e-3
.include convert_run.inc
.end
