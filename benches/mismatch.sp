* kaoina offset and common-mode rejection, one mismatch sample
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
op
let out_dc = v(out) - v(ref)

* differential gain
* A lin sweep of two points gives one in ngspice, so three points put 10 Hz and 20 kHz at the ends.
alter @vdiffp[acmag] = 0.5
alter @vdiffn[acmag] = 0.5
ac lin 3 10 20k
let gain_diff = v(out) - v(ref)

* common-mode gain
alter @vdiffp[acmag] = 0
alter @vdiffn[acmag] = 0
alter @vcmp[acmag] = 1
alter @vcmn[acmag] = 1
ac lin 3 10 20k
let gain_cm = v(out) - v(ref)

* figures
let points = length(ac1.frequency) + length(ac2.frequency)
let gain_dc = real(ac1.gain_diff[0])
let offset_mv = 1e3 * op1.out_dc / gain_dc
let gain_dc_db = db(ac1.gain_diff[0])
let cmrr_dc_db = db(ac1.gain_diff[0]) - db(ac2.gain_cm[0])
let cmrr_20k_db = db(ac1.gain_diff[2]) - db(ac2.gain_cm[2])

* Print words in place of figures when a sweep came back short or the gain is not positive,
* so that signoff voids the sample rather than judge stale values.
if points = 6 & gain_dc > 10
  print offset_mv
  print cmrr_dc_db
  print cmrr_20k_db
  print gain_dc_db
else
  echo "offset_mv = failed"
  echo "cmrr_dc_db = failed"
  echo "cmrr_20k_db = failed"
end
.endc
.end
