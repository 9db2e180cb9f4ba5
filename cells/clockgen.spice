* kaoina chopper clock generator

.subckt clockgen VDD VSS CLK CHOP P1 P1B P2 P2B HALF

* clock input
* The first inverter sees the 5 ns edge through the pin's resistance, so it is kept
* small. The second drives the eight transmission gates of the flip-flop.
xm_clock_bar_n clock_bar CLK VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_clock_bar_p clock_bar CLK VDD VDD sg13_hv_pmos w=1.5u l=0.45u
xm_clock_n clock clock_bar VSS VSS sg13_hv_nmos w=1u l=0.45u
xm_clock_p clock clock_bar VDD VDD sg13_hv_pmos w=2.5u l=0.45u

* toggle flip-flop, master
* Minimum devices. The feedback inverter is switched, so it never fights the input.
xm_master_in_n slave clock_bar master VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_in_p slave clock master VDD sg13_hv_pmos w=0.3u l=0.45u
xm_master_bar_n master_bar master VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_bar_p master_bar master VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_master_hold_n master_hold master_bar VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_hold_p master_hold master_bar VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_master_loop_n master_hold clock master VSS sg13_hv_nmos w=0.3u l=0.45u
xm_master_loop_p master_hold clock_bar master VDD sg13_hv_pmos w=0.3u l=0.45u

* toggle flip-flop, slave
* HALF is the slave's output. It feeds the master through the slave node, which
* closes the divide-by-two loop.
xm_slave_in_n master_bar clock slave VSS sg13_hv_nmos w=0.3u l=0.45u
xm_slave_in_p master_bar clock_bar slave VDD sg13_hv_pmos w=0.3u l=0.45u
xm_half_n HALF slave VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_half_p HALF slave VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_slave_hold_n slave_hold HALF VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_slave_hold_p slave_hold HALF VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_slave_loop_n slave_hold clock_bar slave VSS sg13_hv_nmos w=0.3u l=0.45u
xm_slave_loop_p slave_hold clock slave VDD sg13_hv_pmos w=0.3u l=0.45u

* phase request, gated by CHOP
xm_request_bar_n1 request_bar HALF gate_stack VSS sg13_hv_nmos w=0.6u l=0.45u
xm_request_bar_n2 gate_stack CHOP VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_request_bar_p1 request_bar HALF VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_request_bar_p2 request_bar CHOP VDD VDD sg13_hv_pmos w=0.6u l=0.45u
xm_request_n request request_bar VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xm_request_p request request_bar VDD VDD sg13_hv_pmos w=0.6u l=0.45u

* phase 1 branch
xm_one_set_n1 one_set request VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_one_set_n2 one_set P2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_one_set_p1 one_stack request VDD VDD sg13_hv_pmos w=1.2u l=0.45u
xm_one_set_p2 one_set P2 one_stack VDD sg13_hv_pmos w=1.2u l=0.45u
xm_one_delay_n one_delay one_set VSS VSS sg13_hv_nmos w=0.3u l=4u
xm_one_delay_p one_delay one_set VDD VDD sg13_hv_pmos w=0.3u l=4u
xm_one_delay_c VSS one_delay VSS VSS sg13_hv_nmos w=2u l=2u
xm_one_sharp_n one_sharp one_delay VSS VSS sg13_hv_nmos w=0.3u l=1u
xm_one_sharp_p one_sharp one_delay VDD VDD sg13_hv_pmos w=0.3u l=1u
xm_one_mid_n one_mid one_sharp VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_one_mid_p one_mid one_sharp VDD VDD sg13_hv_pmos w=1.5u l=0.45u
xm_p1_n P1 one_mid VSS VSS sg13_hv_nmos w=2u l=0.45u
xm_p1_p P1 one_mid VDD VDD sg13_hv_pmos w=5u l=0.45u
xm_p1b_n P1B one_sharp VSS VSS sg13_hv_nmos w=2u l=0.45u
xm_p1b_p P1B one_sharp VDD VDD sg13_hv_pmos w=5u l=0.45u

* phase 2 branch
xm_two_set_n1 two_set request_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_two_set_n2 two_set P1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_two_set_p1 two_stack request_bar VDD VDD sg13_hv_pmos w=1.2u l=0.45u
xm_two_set_p2 two_set P1 two_stack VDD sg13_hv_pmos w=1.2u l=0.45u
xm_two_delay_n two_delay two_set VSS VSS sg13_hv_nmos w=0.3u l=4u
xm_two_delay_p two_delay two_set VDD VDD sg13_hv_pmos w=0.3u l=4u
xm_two_delay_c VSS two_delay VSS VSS sg13_hv_nmos w=2u l=2u
xm_two_sharp_n two_sharp two_delay VSS VSS sg13_hv_nmos w=0.3u l=1u
xm_two_sharp_p two_sharp two_delay VDD VDD sg13_hv_pmos w=0.3u l=1u
xm_two_mid_n two_mid two_sharp VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xm_two_mid_p two_mid two_sharp VDD VDD sg13_hv_pmos w=1.5u l=0.45u
xm_p2_n P2 two_mid VSS VSS sg13_hv_nmos w=2u l=0.45u
xm_p2_p P2 two_mid VDD VDD sg13_hv_pmos w=5u l=0.45u
xm_p2b_n P2B two_sharp VSS VSS sg13_hv_nmos w=2u l=0.45u
xm_p2b_p P2B two_sharp VDD VDD sg13_hv_pmos w=5u l=0.45u

.ends
