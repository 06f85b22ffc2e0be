bhamix follower ring-down
.include ../ip/bhamix.spice
.include lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, RF terminated, LO silent, every bondwire in place
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

* Damp the IF follower outputs with 10 ohm and 30 pF to ground during the operating-point
* search, and let them go 1 ns into the run, 4 ns before the first kick. An undamped 5 nH IF
* follower-base fault copy spent 343 s at tt resolving every cycle of its oscillation in the
* 200 ns search that the deck once used (trial run on a patched copy, not kept). The series
* capacitors leave every DC level as it is. The LO outputs are not damped. Dampers on the
* mirror-fed LO followers lost the operating point to a NaN at fast_hot, and the LO fault copy
* takes 230 to 275 s a corner without them.
vdamp damp_on 0 pwl(0 1 1n 1 1.5n 0)
xdamp_p if_p damp_on vss output_damper
xdamp_n if_n damp_on vss output_damper

.subckt output_damper node on vss
s1 node mid on 0 damp_switch
r1 mid cap 10
c1 cap vss 30p
.ends output_damper
.model damp_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* kick each follower base and output of one group in turn
* 1 mA for 20 ps is 20 fC, some 20 mV on the 1 pF IF nodes. The LO follower bases carry
* only some 40 fF, so they get a fifth of that to stay linear. Rows run the IF followers
* (group 0) and the LO followers (group 1) apart, so an oscillating copy runs half as long.
.param group=0 kick=1m kick_small=0.2m
.param kick_if={kick*(1-group)} kick_lo={kick*group} kick_lo_small={kick_small*group}
ikick1 vss xdut.out_p pulse(0 {kick_if} 5n 1p 1p 19p 1)
ikick2 vss if_p pulse(0 {kick_if} 10n 1p 1p 19p 1)
ikick3 vss xdut.out_n pulse(0 {kick_if} 15n 1p 1p 19p 1)
ikick4 vss if_n pulse(0 {kick_if} 20n 1p 1p 19p 1)
ikick5 vss xdut.xlo.xchan_i.c2p pulse(0 {kick_lo_small} 5n 1p 1p 19p 1)
ikick6 vss xdut.xlo.oip pulse(0 {kick_lo} 10n 1p 1p 19p 1)
ikick7 vss xdut.xlo.xchan_i.c2n pulse(0 {kick_lo_small} 15n 1p 1p 19p 1)
ikick8 vss xdut.xlo.oin pulse(0 {kick_lo} 20n 1p 1p 19p 1)
ikick9 vss xdut.xlo.xchan_q.c2p pulse(0 {kick_lo_small} 25n 1p 1p 19p 1)
ikick10 vss xdut.xlo.oqp pulse(0 {kick_lo} 30n 1p 1p 19p 1)
ikick11 vss xdut.xlo.xchan_q.c2n pulse(0 {kick_lo_small} 35n 1p 1p 19p 1)
ikick12 vss xdut.xlo.oqn pulse(0 {kick_lo} 40n 1p 1p 19p 1)
.csparam followers={group}

.save v(xdut.out_p) v(if_p) v(xdut.out_n) v(if_n)
.save v(xdut.xlo.xchan_i.c2p) v(xdut.xlo.oip) v(xdut.xlo.xchan_i.c2n) v(xdut.xlo.oin)
.save v(xdut.xlo.xchan_q.c2p) v(xdut.xlo.oqp) v(xdut.xlo.xchan_q.c2n) v(xdut.xlo.oqn)

* The operating point comes from the 2 us transient of the configuration, with the outputs
* damped. Newton lost it at fast_hot. The 200 ns transient that the deck used before left the
* limiting LO chain drifting by some 0.15 mV/ns at slow_cold, which read as part of the ring-down.
* Tie every node to ground through 1 Gohm, 3 nA at the supply, and start the kick transient on a
* 4 ps step. With the configuration's 1 Tohm one corner or group of nearly every netlist of the
* limiting chain stopped with 'timestep too small' on its first step, each time another one, and
* trapezoidal integration lost the operating point.
* Each run ends 1.5 ns after its last watch window, because an oscillating copy stopped with
* 'timestep too small' on the final point of a run that ended with the window.
.control
set num_threads=1
set filetype=binary

option rshunt=1e9
if followers = 0
  tran 4p 26n 3n 5p
else
  tran 4p 46n 3n 5p
end
write stability.raw
if followers = 0
  echo "xdut.out_p 5n" > kicks.txt
  echo "if_p 10n" >> kicks.txt
  echo "xdut.out_n 15n" >> kicks.txt
  echo "if_n 20n" >> kicks.txt
else
  echo "xdut.xlo.xchan_i.c2p 5n" > kicks.txt
  echo "xdut.xlo.oip 10n" >> kicks.txt
  echo "xdut.xlo.xchan_i.c2n 15n" >> kicks.txt
  echo "xdut.xlo.oin 20n" >> kicks.txt
  echo "xdut.xlo.xchan_q.c2p 25n" >> kicks.txt
  echo "xdut.xlo.oqp 30n" >> kicks.txt
  echo "xdut.xlo.xchan_q.c2n 35n" >> kicks.txt
  echo "xdut.xlo.oqn 40n" >> kicks.txt
end
.endc
.end
