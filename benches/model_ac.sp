* kaoina Verilog-A model in the bench of benches/mismatch.sp
* Template for kaoina.model, which fills the lines that begin with *@.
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

* differential signal and common-mode tone in series with each bridge output
vcmp cp bp dc 0 ac 0
vcmn cn bn dc 0 ac 0
vdiffp inp cp dc 0 ac 0
vdiffn inn cn dc 0 ac 0 180

ndut inp inn ref out kaoina_fit
cload out 0 5p

.control
*@osdi
set num_threads=1
set filetype=ascii

* differential gain
alter @vdiffp[acmag] = 0.5
alter @vdiffn[acmag] = 0.5
*@sweep
let gain_diff = v(out) - v(ref)

* common-mode gain
alter @vdiffp[acmag] = 0
alter @vdiffn[acmag] = 0
alter @vcmp[acmag] = 1
alter @vcmn[acmag] = 1
*@sweep
let gain_cm = v(out) - v(ref)
let gain_diff = ac1.gain_diff
write model.raw gain_diff gain_cm
.endc
.end
