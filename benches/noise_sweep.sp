* kaoina input-referred noise density from 1 Hz to 1 MHz
.include ../cells/kaoina.spice

* supply and bench bias
vdd vdd 0 {vdd}
vref refsrc 0 {vdd/2}
rref refsrc ref 100
ibias ibias 0 2u
ribias ibias 0 100meg

* bridge, noiseless
vbridge bridge 0 {vdd}
rbr1 bridge bp 5k noisy=0
rbr2 bp 0 5k noisy=0
rbr3 bridge bn 5k noisy=0
rbr4 bn 0 5k noisy=0

* common-mode tone off, differential signal on INP alone
vcmp cp bp dc 0
vcmn inn bn dc 0
vdiff inp cp dc 0 ac 1

* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk clock_source clk 1k
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina
cload out 0 5p

.control
set num_threads=1
noise v(out,ref) vdiff dec 10 1 1meg 1
setplot noise1
set filetype=ascii
write noise1.raw all
.endc
.end
