dcr input offset with the sink at the photocurrent
.param iph=10.6u

* the bench loop drives the input difference until the sink carries iph
vdd vdd 0 {vdd}
iib vdd ib 10u
vset iset 0 {iph}
vcm cm 0 {vdd-0.55}
bdiff diff 0 v=1e6*(v(iset)+i(vsink))
einp pe cm diff 0 0.5
einn ne cm diff 0 -0.5
rsp pe inp 3k
rsn ne inn 3k
vsink sink 0 0.85
xdcr inp inn sink ib vdd 0 dcr

.control
set num_threads=1
op
let offset_mv = 1e3*v(diff)
echo "offset_mv = $&offset_mv"
.endc
.end
