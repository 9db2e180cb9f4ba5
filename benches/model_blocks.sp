* kaoina model fit: block benches and the whole front end, one mismatch sample
* Template for kaoina.model, which fills the lines that begin with *@. The four circuits share
* only the supply, so one ac run can drive one source in each.
*@header
*@cells
*@nodeset

vdd vdd 0 {vdd}

* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk clock_source clk 1k
rchop chop_source chop 1k
rclk_ol clock_source clk_ol 1k
rchop_ol chop_source chop_ol 1k
rclk_cm clock_source clk_cm 1k
rchop_cm chop_source chop_cm 1k

* whole front end, bench as in benches/mismatch.sp
vref refsrc 0 {vdd/2}
rref refsrc ref 100
ibias ibias 0 2u
ribias ibias 0 100meg
vbridge bridge 0 {vdd}
rbr1 bridge bp 5k
rbr2 bp 0 5k
rbr3 bridge bn 5k
rbr4 bn 0 5k
vcmp cp bp dc 0 ac 0
vcmn cn bn dc 0 ac 0
vdiffp inp cp dc 0 ac 0
vdiffn inn cn dc 0 ac 0 180
xdut vdd 0 inp inn ref ibias out clk chop kaoina
cload out 0 5p

* closed-loop copy
* Each op-amp's loop stays closed, and a series source between the network and its inverting
* input drives the loop, so the op-amp keeps the in-circuit operating point and its gain is read
* at its own pins. A break of 1 GH and 1 F made the ac matrix so ill-conditioned that A1's gain
* at 10 kHz came out 1 % off once SPARSE had chosen its pivots at 1 Hz. A1 and A2 are driven
* together, so that their outputs move in common mode and each sees R3 and R4 as in the
* circuit's common mode. Driven at in_ol instead, the copy gives each op-amp's common-mode
* error at its pins with every coupling of the drawn core and the load of the network in place,
* and the current that each input pin draws, through vplus and vdrive.
ibias_ol ibias_ol 0 2u
ribias_ol ibias_ol 0 100meg
vin_ol in_ol 0 dc {vdd/2} ac 0
vref_ol refsrc_ol 0 {vdd/2}
rref_ol refsrc_ol ref_ol 100
xcore_ol vdd 0 ibias_ol in_a1 in_a2 fbp_a1 fbn_a2 outp_ol outn_ol vbp_ol vbc_ol clk_ol chop_ol core
xa3_ol vdd 0 difp_a3 difn_a3 out_ol vbp_ol vbc_ol opamp
xnetwork_ol outp_ol outn_ol fbp_ol fbn_ol difp_ol difn_ol out_ol ref_ol 0 network
xroutes_ol 0 outp_ol outn_ol fbp_ol fbn_ol difp_ol difn_ol out_ol vbp_ol vbc_ol routes
cload_ol out_ol 0 5p
vdrive_a1 fbp_a1 fbp_ol dc 0 ac 0
vdrive_a2 fbn_a2 fbn_ol dc 0 ac 0
vdrive_a3 difn_a3 difn_ol dc 0 ac 0
vplus_a1 in_ol in_a1 dc 0 ac 0
vplus_a2 in_ol in_a2 dc 0 ac 0
vplus_a3 difp_ol difp_a3 dc 0 ac 0

* offset and input noise of each op-amp at unity feedback, as in benches/opamp_cmrr.sp
ibias_cm ibias_cm 0 2u
ribias_cm ibias_cm 0 100meg
xcore_cm vdd 0 ibias_cm inp_cm1 inp_cm2 fbk_cm1 fbk_cm2 out_cm1 out_cm2 vbp_cm vbc_cm clk_cm chop_cm core
xa3_cm vdd 0 inp_cm3 fbk_cm3 out_cm3 vbp_cm vbc_cm opamp
xcw1_cm vbp_cm 0 cparasitic c=20f
xcw2_cm vbc_cm 0 cparasitic c=20f
cload_cm1 out_cm1 0 5p
cload_cm2 out_cm2 0 5p
cload_cm3 out_cm3 0 5p
vcm_a1 inp_cm1 0 dc {vdd/2} ac 0
vfb_a1 fbk_cm1 out_cm1 dc 0 ac 0
vcm_a2 inp_cm2 0 dc {vdd/2} ac 0
vfb_a2 fbk_cm2 out_cm2 dc 0 ac 0
vcm_a3 inp_cm3 0 dc {vdd/2} ac 0
vfb_a3 fbk_cm3 out_cm3 dc 0 ac 0

* network with every node held near mid-supply
* The arms form a tree, so the eight pin currents give the seven resistances. A few tens of
* millivolts per arm keep the rppd strings at their in-circuit bias.
vnw_outp outp_nw 0 dc {vdd/2+0.05} ac 0
vnw_outn outn_nw 0 dc {vdd/2-0.05} ac 0
vnw_fbp fbp_nw 0 dc {vdd/2+0.03}
vnw_fbn fbn_nw 0 dc {vdd/2-0.03}
vnw_difp difp_nw 0 dc {vdd/2+0.02}
vnw_difn difn_nw 0 dc {vdd/2-0.02}
vnw_out out_nw 0 dc {vdd/2-0.06}
vnw_ref ref_nw 0 dc {vdd/2}
xnetwork_nw outp_nw outn_nw fbp_nw fbn_nw difp_nw difn_nw out_nw ref_nw 0 network

.control
set num_threads=1
set filetype=ascii

* deviations
*@alter

* operating point
op
let out_dc = v(out) - v(ref)
let offset_a1 = v(out_cm1) - v(inp_cm1)
let offset_a2 = v(out_cm2) - v(inp_cm2)
let offset_a3 = v(out_cm3) - v(inp_cm3)
*@tail
write op.raw out_dc offset_a1 offset_a2 offset_a3 v(outp_nw) v(outn_nw) v(fbp_nw) v(fbn_nw) v(difp_nw) v(difn_nw) v(out_nw) v(ref_nw) i(vnw_outp) i(vnw_outn) i(vnw_fbp) i(vnw_fbn) i(vnw_difp) i(vnw_difn) i(vnw_out) i(vnw_ref) tail_op

* differential gain, Cf
save out ref fbp_nw fbn_nw vnw_fbp#branch vnw_fbn#branch
alter @vdiffp[acmag] = 0.5
alter @vdiffn[acmag] = 0.5
alter @vnw_outp[acmag] = 1
alter @vnw_outn[acmag] = 1
*@sweep
let gain_diff = v(out) - v(ref)
let cf_p = imag(i(vnw_fbp)) / (2 * pi * frequency)
let cf_n = imag(i(vnw_fbn)) / (2 * pi * frequency)
write ac_1.raw gain_diff cf_p cf_n

* common-mode gain, each op-amp's common-mode error and input pins in the closed-loop copy
save out ref in_ol fbp_a1 fbn_a2 difp_ol difn_a3 outp_ol outn_ol out_ol ref_ol vplus_a1#branch vplus_a2#branch vplus_a3#branch vdrive_a1#branch vdrive_a2#branch vdrive_a3#branch
alter @vdiffp[acmag] = 0
alter @vdiffn[acmag] = 0
alter @vcmp[acmag] = 1
alter @vcmn[acmag] = 1
alter @vin_ol[acmag] = 1
alter @vnw_outp[acmag] = 0
alter @vnw_outn[acmag] = 0
*@sweep
let gain_cm = v(out) - v(ref)
let error_a1 = v(in_ol) - v(fbp_a1)
let common_a1 = (v(in_ol) + v(fbp_a1)) / 2 - v(ref_ol)
let output_a1 = v(outp_ol) - v(ref_ol)
let error_a2 = v(in_ol) - v(fbn_a2)
let common_a2 = (v(in_ol) + v(fbn_a2)) / 2 - v(ref_ol)
let output_a2 = v(outn_ol) - v(ref_ol)
let error_a3 = v(difp_ol) - v(difn_a3)
let common_a3 = (v(difp_ol) + v(difn_a3)) / 2 - v(ref_ol)
let output_a3 = v(out_ol) - v(ref_ol)
let plus_a1 = v(in_ol)
let minus_a1 = v(fbp_a1)
let plus_a2 = v(in_ol)
let minus_a2 = v(fbn_a2)
let plus_a3 = v(difp_ol)
let minus_a3 = v(difn_a3)
let pin_plus_a1 = i(vplus_a1)
let pin_minus_a1 = -i(vdrive_a1)
let pin_plus_a2 = i(vplus_a2)
let pin_minus_a2 = -i(vdrive_a2)
let pin_plus_a3 = i(vplus_a3)
let pin_minus_a3 = -i(vdrive_a3)
settype notype plus_a1 minus_a1 plus_a2 minus_a2 plus_a3 minus_a3 pin_plus_a1 pin_minus_a1 pin_plus_a2 pin_minus_a2 pin_plus_a3 pin_minus_a3
write ac_2.raw gain_cm error_a1 common_a1 output_a1 plus_a1 minus_a1 error_a2 common_a2 output_a2 plus_a2 minus_a2 error_a3 common_a3 output_a3 plus_a3 minus_a3 pin_plus_a1 pin_minus_a1 pin_plus_a2 pin_minus_a2 pin_plus_a3 pin_minus_a3

* A1 and A2 open loop together
save in_ol outp_ol fbp_a1 outn_ol fbn_a2
alter @vcmp[acmag] = 0
alter @vcmn[acmag] = 0
alter @vin_ol[acmag] = 0
alter @vdrive_a1[acmag] = 1
alter @vdrive_a2[acmag] = 1
*@sweep
let open_a1 = v(outp_ol) / (v(in_ol) - v(fbp_a1))
let open_a2 = v(outn_ol) / (v(in_ol) - v(fbn_a2))
write ac_3.raw open_a1 open_a2

* A3 open loop
save out_ol difp_ol difn_a3
alter @vdrive_a1[acmag] = 0
alter @vdrive_a2[acmag] = 0
alter @vdrive_a3[acmag] = 1
*@sweep
let open_a3 = v(out_ol) / (v(difp_ol) - v(difn_a3))
write ac_4.raw open_a3

* input noise of each op-amp at unity feedback
delete all
*@noise
.endc
.end
