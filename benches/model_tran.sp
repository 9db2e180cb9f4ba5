* kaoina Verilog-A model, long transient with full-scale signal and the common-mode tone
* Template for kaoina.model records, which fills the lines that begin with *@.
*@model
*@corner

vdd vdd 0 {vdd}
vref refsrc 0 {vdd/2}
rref refsrc ref 100

* bridge, four 5 kOhm arms
vbridge bridge 0 {vdd}
rbr1 bridge bp 5k
rbr2 bp 0 5k
rbr3 bridge bn 5k
rbr4 bn 0 5k

* common-mode tone and differential signal as in benches/tran.sp
vtp bp tp sin(0 100m 20k)
vtn bn tn sin(0 100m 20k)
vsp inp tp sin(0 5m 1k)
vsn inn tn sin(0 -5m 1k)

ndut inp inn ref out kaoina_fit
cload out 0 5p

.control
*@osdi
set num_threads=1
save out ref
*@tran
let output = v(out) - v(ref)
set wr_singlescale
set wr_vecnames
wrdata model_waves.txt output
.endc
.end
