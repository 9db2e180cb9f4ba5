* kaoina chopper clock generator

.subckt clockgen VDD VSS CLK CHOP P1 P1B P2 P2B HALF

* clock input
* A NAND with CHOP, so that with CHOP low the divider stands still and the unchopped mode
* draws no clock current. It sees the 5 ns edge through the pin's 1 kOhm and is kept small
* to limit its crowbar current.
xm_clock_bar_n1 clock_bar CLK clock_stack VSS sg13_hv_nmos w=0.3u l=0.45u
xm_clock_bar_n2 clock_stack CHOP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_clock_bar_p1 clock_bar CLK VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_clock_bar_p2 clock_bar CHOP VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_clock_n clock clock_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_clock_p clock clock_bar VDD VDD sg13_hv_pmos w=1.5u l=0.45u

* toggle flip-flop, master
* Minimum devices, since the switched feedback inverter never fights the input. The
* NAND on CHOP keeps the master's loop open in the unchopped mode, as the slave's does.
xm_master_in_n HALF clock_bar master VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_in_p HALF clock master VDD sg13_hv_pmos w=0.3u l=0.45u
xm_master_bar_n1 master_bar master master_stack VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_bar_n2 master_stack CHOP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_bar_p1 master_bar master VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_master_bar_p2 master_bar CHOP VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_master_hold_n master_hold master_bar VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_hold_p master_hold master_bar VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_master_loop_n master_hold clock master VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_loop_p master_hold clock_bar master VDD sg13_hv_pmos w=0.3u l=0.45u

* toggle delay
* Both gates of a latch are open together for the inverter delay between clock_bar and
* clock on each edge, and at the fast corners the new state ran round the loop within it,
* so the divider toggled on both edges. Two more inverters make the loop slower than that
* overlap.
xm_toggle_bar_n toggle_bar master_bar VSS VSS sg13_hv_nmos w=0.3u l=1u
xm_toggle_bar_p toggle_bar master_bar VDD VDD sg13_hv_pmos w=0.3u l=1u
xm_toggle_n toggle toggle_bar VSS VSS sg13_hv_nmos w=0.3u l=1u
xm_toggle_p toggle toggle_bar VDD VDD sg13_hv_pmos w=0.3u l=1u

* toggle flip-flop, slave
* HALF is the slave's storage node, not its buffered output. With CLK low it sits in
* the slave's own loop, and with CLK high the open slave gate ties it to the master's
* loop through the toggle delay.
xm_slave_in_n toggle clock HALF VSS sg13_hv_nmos w=0.3u l=0.45u
xm_slave_in_p toggle clock_bar HALF VDD sg13_hv_pmos w=0.3u l=0.45u
* With CHOP low the slave's inverter becomes a NAND that holds HALF low while CLK is low,
* so the operating point of every unchopped bench has one solution. A free divider
* left ngspice's operating point without a solution at typ.
xm_slave_bar_n1 slave_bar HALF slave_stack VSS sg13_hv_nmos w=0.3u l=0.45u
xm_slave_bar_n2 slave_stack CHOP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_slave_bar_p1 slave_bar HALF VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_slave_bar_p2 slave_bar CHOP VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_slave_hold_n slave_hold slave_bar VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_slave_hold_p slave_hold slave_bar VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_slave_loop_n slave_hold clock_bar HALF VSS sg13_hv_nmos w=0.3u l=0.45u
xm_slave_loop_p slave_hold clock HALF VDD sg13_hv_pmos w=0.3u l=0.45u

* phase request, gated by CHOP
xm_request_bar_n1 request_bar HALF gate_stack VSS sg13_hv_nmos w=0.6u l=0.45u
xm_request_bar_n2 gate_stack CHOP VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_request_bar_p1 request_bar HALF VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_request_bar_p2 request_bar CHOP VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_request_n request request_bar VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_request_p request request_bar VDD VDD sg13_hv_pmos w=0.6u l=0.45u

* late copy of CHOP for the output NANDs
* When CHOP falls in phase 2 the request already starts the change to phase 1 through the
* branches, so the NANDs must not force P1 high before P2 is down. chop_late falls through
* the always-on pass pair in 60 to 170 ns, about three times the change-over, and rises
* within a few ns through the PMOS on chop_inverse. In DC it equals CHOP through the pass
* pair: a two-inverter delay here left the whole front end's operating point without a
* solution, as driving the phase lines through logic did before.
xm_chop_inverse_n chop_inverse CHOP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_chop_inverse_p chop_inverse CHOP VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_chop_rise chop_late chop_inverse VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_chop_pass_n chop_late VDD CHOP VSS sg13_hv_nmos w=0.3u l=40u
xm_chop_pass_p chop_late VSS CHOP VDD sg13_hv_pmos w=0.3u l=40u
xm_chop_late_c VDD chop_late VDD VDD sg13_hv_pmos w=3u l=3u

* phase 1 branch
* The two branches are identical and drawn alike, so the two dead times match. Each dead
* time is set by the rise of the delay node, where a PMOS of L = 9 um charges a PMOS gate
* of 34 fF to VDD. That gate stays in inversion up to VDD - |Vtp|, so its capacitance is
* flat within 1 % over the rise to the sharpening inverter's threshold, and the drawn
* node adds about 8 fF of wiring. The delay NMOS only starts the other phase.
* The sharpening inverter is long to limit crowbar current on the slow edge, and it drives
* one inverter in each branch, so both delay nodes see the same load. The output NANDs are
* then driven from inverters, four stages after the delay node in both branches.
* P1 and P2B come from NAND gates on chop_late, and P1B and P2 are their inverses, so with
* CHOP low the four phases are set from the pin, whatever the divider and the latch do.
* Phase lines driven through the logic left ngspice's operating point of the whole front
* end without a solution, because gmin stepping let them wander and the network's rppd
* model went to NaN. The buffers give edges of 2 to 4 ns into the drawn phase lines.
xm_one_set_p1 one_set_bar request_bar VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_one_set_p2 one_set_bar P2B VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_one_set_n1 one_set_bar P2B one_stack VSS sg13_hv_nmos w=0.6u l=0.45u
xm_one_set_n2 one_stack request_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_one_delay_n one_delay one_set_bar VSS VSS sg13_hv_nmos w=0.3u l=1u
xm_one_delay_p one_delay one_set_bar VDD VDD sg13_hv_pmos w=0.3u l=9u
xm_one_delay_c VDD one_delay VDD VDD sg13_hv_pmos w=2.5u l=3u
xm_one_sharp_n one_sharp one_delay VSS VSS sg13_hv_nmos w=0.3u l=1u
xm_one_sharp_p one_sharp one_delay VDD VDD sg13_hv_pmos w=0.3u l=1u
xm_one_mid_n one_mid one_sharp VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_one_mid_p one_mid one_sharp VDD VDD sg13_hv_pmos w=1.5u l=0.45u
xm_one_drive_n one_drive one_mid VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_one_drive_p one_drive one_mid VDD VDD sg13_hv_pmos w=1.5u l=0.45u
xm_p1_n1 P1 one_drive p1_stack VSS sg13_hv_nmos w=3u l=0.45u
xm_p1_n2 p1_stack chop_late VSS VSS sg13_hv_nmos w=3u l=0.45u
xm_p1_p1 P1 one_drive VDD VDD sg13_hv_pmos w=4u l=0.45u
xm_p1_p2 P1 chop_late VDD VDD sg13_hv_pmos w=4u l=0.45u
xm_p1b_n P1B P1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xm_p1b_p P1B P1 VDD VDD sg13_hv_pmos w=4u l=0.45u

* phase 2 branch
xm_two_set_p1 two_set_bar request VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_two_set_p2 two_set_bar P1B VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_two_set_n1 two_set_bar P1B two_stack VSS sg13_hv_nmos w=0.6u l=0.45u
xm_two_set_n2 two_stack request VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_two_delay_n two_delay two_set_bar VSS VSS sg13_hv_nmos w=0.3u l=1u
xm_two_delay_p two_delay two_set_bar VDD VDD sg13_hv_pmos w=0.3u l=9u
xm_two_delay_c VDD two_delay VDD VDD sg13_hv_pmos w=2.5u l=3u
xm_two_sharp_n two_sharp two_delay VSS VSS sg13_hv_nmos w=0.3u l=1u
xm_two_sharp_p two_sharp two_delay VDD VDD sg13_hv_pmos w=0.3u l=1u
xm_two_mid_n two_mid two_sharp VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_two_mid_p two_mid two_sharp VDD VDD sg13_hv_pmos w=1.5u l=0.45u
xm_p2b_n1 P2B two_mid p2b_stack VSS sg13_hv_nmos w=3u l=0.45u
xm_p2b_n2 p2b_stack chop_late VSS VSS sg13_hv_nmos w=3u l=0.45u
xm_p2b_p1 P2B two_mid VDD VDD sg13_hv_pmos w=4u l=0.45u
xm_p2b_p2 P2B chop_late VDD VDD sg13_hv_pmos w=4u l=0.45u
xm_p2_n P2 P2B VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xm_p2_p P2 P2B VDD VDD sg13_hv_pmos w=4u l=0.45u

.ends
