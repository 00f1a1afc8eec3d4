* dll_control held in its locked state, for the channel bench, which starts
* locked and whose figures need the loop only as it tracks. The state is
* s2 s1 s0 = 110 with its clock stopped, so of dll_control only the pump
* gates (ctl_pump, the same subcircuit) and the early inverter switch; the
* 346 transistors of the state machine would cost about a quarter of the
* channel's processor time while still. clamp_b and locked are held high,
* as the state's flags are. The capacitors are the input charge over a
* full swing of each pin of the whole block less that of the devices kept
* here, from a one-off transient of dll_control at tt (not kept).
.subckt dll_control_locked ck8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd vss
xlate early late vdd vss ctl_inv
xpump vdd vss vdd vss vss early late ck13 ck14 up_b dn vdd vss ctl_pump
rclamp clamp_b vdd 1k $ a gate's output held high
rlocked locked vdd 1k $ a gate's output held high
cck8 ck8 vss 6.1f $ clock gate and its inverter
cmon mon vss 4.5f $ four state gates
cenable enable vss 8.5f $ reset inverter and six flip-flops
cearly early vss 3.1f $ state and counter gates left out
.ends dll_control_locked
