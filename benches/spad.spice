.subckt spad cathode anode trigger breakdown=22 rseries=1k ihold=50u

cjunction cathode anode 0.2p

* AVALANCHE STATE
* The state is set by the trigger and holds itself while the avalanche current
* stays above ihold. The 1 ps lag on held breaks the algebraic loop.
bstate state 0 v = (v(trigger) > 0.5 || (v(held) > 0.5 && v(cathode, anode) > breakdown + ihold * rseries)) ? 1 : 0
rlag state held 1k
clag held 0 1f

* AVALANCHE CURRENT
bavalanche cathode anode i = v(held) * max(v(cathode, anode) - breakdown, 0) / rseries

.ends spad
