* tb_bias  reference mirror at one corner
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
iref vdd iref 20u
x1 iref vbn vdd 0 bias
vd d 0 0.3
nload d vbn 0 0 nmos_lvt nfin=1 l=20n
.control
op
let unit_ua = -i(vd) * 1e6
print v(vbn)
print unit_ua
.endc
.end
