delay placeholder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
v1 a 0 {vdd}
xr a b 0 sky130_fd_pr__res_high_po w=0.35 l=10
vm b 0 0
.control
set num_threads=1
op
let r = v(a)/i(vm)
echo "rtest = $&r"
.endc
.end
