Held-code test deck
.lib /nokit/models.lib tt
.include ../../circuits/turc_comp.spice
.include ../../circuits/turc_bias.spice
.param vdd=1.8
.param held=-1
.param offset_vvp="$ROOT/build/bench/offset_bench.vvp"
v1 a 0 {vdd}
.end
