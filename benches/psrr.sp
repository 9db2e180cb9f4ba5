* kaoina supply rejection from 50 Hz to 100 kHz
.include ../cells/kaoina.spice

* supply and bench bias
* Only VDD carries the ripple. REF comes from its own buffered source and the bridge from
* its own excitation, so the figure is the IP's rejection at its VDD pin alone.
vdd vdd 0 dc {vdd} ac 0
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

* differential signal in series with each bridge output
vdiffp inp bp dc 0 ac 0
vdiffn inn bn dc 0 ac 0 180

* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk clock_source clk 1k
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina
cload out 0 5p

.control
set num_threads=1
set filetype=ascii
save out ref

* differential gain
alter @vdiffp[acmag] = 0.5
alter @vdiffn[acmag] = 0.5
ac dec 20 10 1meg
let gain_diff = v(out) - v(ref)

* supply gain
alter @vdiffp[acmag] = 0
alter @vdiffn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10 1meg
let gain_supply = v(out) - v(ref)
let gain_diff = ac1.gain_diff
write psrr.raw gain_diff gain_supply
.endc
.end
