* kaoina common-mode rejection at 20 kHz with mismatch deviations carried by device name
* Template for kaoina.transfer, which fills the lines that begin with *@ and runs one copy for
* each circuit. The bench circuit and the gains are those of benches/mismatch.sp.
*@header
*@cells
*@nodeset

* KLU for the operating point, where Sparse meets singular pivots in the chopped front end;
* the ac runs keep Sparse, since KLU ran out of memory there
*@solver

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
set num_threads=1
set filetype=ascii

* deviations
*@alter

* A first run takes the operating point alone, and the others start from it as nodesets, so that
* each ac finds its operating point in a few iterations rather than by gmin stepping.
*@mode
if operating_point_only
  op
  write op.raw all
else
* differential gain
  save out ref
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
  let gain_diff = ac1.gain_diff
  write gains.raw gain_diff gain_cm
end

* device parameters as simulated
setplot new
*@query
.endc
.end
