* kaoina common-mode rejection from 1 Hz to 1 MHz, one mismatch sample
.include ../cells/kaoina.spice

* supply and bench bias
vdd vdd 0 {vdd}
vref refsrc 0 {vdd/2}
rref refsrc ref 100
ibias ibias 0 2u
ribias ibias 0 100meg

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

* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk clock_source clk 1k
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina
cload out 0 5p

.control
save out ref

* differential gain
alter @vdiffp[acmag] = 0.5
alter @vdiffn[acmag] = 0.5
ac dec 10 1 1meg
let gain_diff = v(out) - v(ref)

* common-mode gain
alter @vdiffp[acmag] = 0
alter @vdiffn[acmag] = 0
alter @vcmp[acmag] = 1
alter @vcmn[acmag] = 1
ac dec 10 1 1meg
let gain_cm = v(out) - v(ref)

* rejection curve for the plots
let cmrr_db = db(ac1.gain_diff) - db(ac2.gain_cm)
set wr_singlescale
set wr_vecnames
wrdata cmrr_sweep.txt cmrr_db
meas ac cmrr_20k_db find cmrr_db at=20k
.endc
.end
