* kaoina op-amp common-mode rejection, each op-amp alone at unity feedback
.include ../cells/core.spice

* supply and bench bias
vdd vdd 0 {vdd}
ibias ibias 0 2u
ribias ibias 0 100meg

* A1 and A2 in the core with the bias, A3 on the same VBP and VBC
* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk clock_source clk 1k
rchop chop_source chop 1k

xcore vdd 0 ibias inp_a1 inp_a2 fbk_a1 fbk_a2 out_a1 out_a2 vbp vbc clk chop core
xa3 vdd 0 inp_a3 fbk_a3 out_a3 vbp vbc opamp
xcw1 vbp 0 cparasitic c=20f
xcw2 vbc 0 cparasitic c=20f
cload_a1 out_a1 0 5p
cload_a2 out_a2 0 5p
cload_a3 out_a3 0 5p

* common-mode drive
* The tone drives INP and a second equal source sits between OUT and INN, so both inputs
* move together while the loop stays closed and v(out)/vcm is the op-amp's 1/CMRR.
vcm_a1 inp_a1 0 dc {vdd/2} ac 0
vfb_a1 fbk_a1 out_a1 dc 0 ac 0
vcm_a2 inp_a2 0 dc {vdd/2} ac 0
vfb_a2 fbk_a2 out_a2 dc 0 ac 0
vcm_a3 inp_a3 0 dc {vdd/2} ac 0
vfb_a3 fbk_a3 out_a3 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
save out_a1 out_a2 out_a3 xcore.xa1.first xcore.xa1.mir xcore.xa2.first xcore.xa2.mir xa3.first xa3.mir
op

* drain step across the pair, mir less first
let a1_drain_step_mv = 1e3 * (v(xcore.xa1.mir) - v(xcore.xa1.first))
let a2_drain_step_mv = 1e3 * (v(xcore.xa2.mir) - v(xcore.xa2.first))
let a3_drain_step_mv = 1e3 * (v(xa3.mir) - v(xa3.first))
print a1_drain_step_mv a2_drain_step_mv a3_drain_step_mv

* Operating points of the devices on and under each tail node. A device that the variant
* lacks prints nothing, so the file itself tells a cascoded tail from a plain one.
echo "* tail devices" > tail_op.txt
foreach amp xcore.xa1 xcore.xa2 xa3
  foreach dev xm1 xm2 xm5a xm5b xm5c xm5d xm5e xm5cas
    echo "device $amp $dev" >> tail_op.txt
    show n.{$amp}.{$dev}.nsg13_hv_pmos : ids vds gm gmb gds cjs cjd cgdol cdd >> tail_op.txt
  end
end

* one op-amp at a time, so that none disturbs another through the bias
alter @vcm_a1[acmag] = 1
alter @vfb_a1[acmag] = 1
ac dec 20 10 1meg
write cm_a1.raw v(out_a1)

alter @vcm_a1[acmag] = 0
alter @vfb_a1[acmag] = 0
alter @vcm_a2[acmag] = 1
alter @vfb_a2[acmag] = 1
ac dec 20 10 1meg
write cm_a2.raw v(out_a2)

alter @vcm_a2[acmag] = 0
alter @vfb_a2[acmag] = 0
alter @vcm_a3[acmag] = 1
alter @vfb_a3[acmag] = 1
ac dec 20 10 1meg
write cm_a3.raw v(out_a3)
.endc
.end
