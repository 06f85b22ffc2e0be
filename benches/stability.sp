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

* Damp the IF and LO follower outputs with 10 ohm and 30 pF to ground during the operating-point
* search, and let them go 1 ns into the run, 4 ns before the first kick. The operating point comes
* from a 200 ns transient, and a 5 nH follower-base fault copy spends it resolving every cycle of
* its oscillation: the IF copy 343 s at tt, damped 44 s a corner, still missing the row by 33 and
* 34 % (50 ohm and 10 pF did not stop it at tt); the LO copy 1459 s at tt in CI, damped 238 to
* 282 s a corner on one thread, still missing the row by 99 % (trial runs on patched copies, not
* kept). The series capacitors leave every DC level as it is. The ring-down of the design moved
* by 0.005 % with the IF damping, and by at most 0.011 % more with the LO damping.
vdamp damp_on 0 pwl(0 1 1n 1 1.5n 0)
xdamp_p if_p damp_on vss output_damper
xdamp_n if_n damp_on vss output_damper
xdamp_lp xdut.lo_p damp_on vss output_damper
xdamp_ln xdut.lo_n damp_on vss output_damper

.subckt output_damper node on vss
s1 node mid on 0 damp_switch
r1 mid cap 10
c1 cap vss 30p
.ends output_damper
.model damp_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* kick each follower base and output of one group in turn
* 1 mA for 20 ps is 20 fC, some 20 mV on the 1 pF IF nodes. The LO follower bases carry
* only some 30 fF, so they get a fifth of that to stay linear. Rows run the IF followers
* (group 0) and the LO followers (group 1) apart, so an oscillating copy runs half as long.
.param group=0 kick=1m kick_small=0.2m
.param kick_if={kick*(1-group)} kick_lo={kick*group} kick_lo_small={kick_small*group}
ikick1 vss xdut.out_p pulse(0 {kick_if} 5n 1p 1p 19p 1)
ikick2 vss if_p pulse(0 {kick_if} 10n 1p 1p 19p 1)
ikick3 vss xdut.out_n pulse(0 {kick_if} 15n 1p 1p 19p 1)
ikick4 vss if_n pulse(0 {kick_if} 20n 1p 1p 19p 1)
ikick5 vss xdut.xlo.tp pulse(0 {kick_lo_small} 5n 1p 1p 19p 1)
ikick6 vss xdut.lo_p pulse(0 {kick_lo} 10n 1p 1p 19p 1)
ikick7 vss xdut.xlo.tn pulse(0 {kick_lo_small} 15n 1p 1p 19p 1)
ikick8 vss xdut.lo_n pulse(0 {kick_lo} 20n 1p 1p 19p 1)
.csparam followers={group}

.save v(xdut.out_p) v(if_p) v(xdut.out_n) v(if_n) v(xdut.xlo.tp) v(xdut.lo_p) v(xdut.xlo.tn) v(xdut.lo_n)

* Find the operating point by a 700 ns transient. Newton lost it at fast_hot, and an oscillating
* fault copy spent over 20 minutes in the 2 us transient that the other benches use. The
* transient starts from rest, so the macro spends up to some 410 ns at slow_cold in its
* power-on hold and power-down exit before it settles in normal mode.
* The run ends 1.5 ns after the last watch window, because an oscillating copy stopped with
* 'timestep too small' on the final point of a run that ended with the window.
.control
set num_threads=1
set filetype=binary

optran 0 0 0 1n 700n 0
tran 5p 26n 3n 5p
write stability.raw
if followers = 0
  echo "xdut.out_p 5n" > kicks.txt
  echo "if_p 10n" >> kicks.txt
  echo "xdut.out_n 15n" >> kicks.txt
  echo "if_n 20n" >> kicks.txt
else
  echo "xdut.xlo.tp 5n" > kicks.txt
  echo "xdut.lo_p 10n" >> kicks.txt
  echo "xdut.xlo.tn 15n" >> kicks.txt
  echo "xdut.lo_n 20n" >> kicks.txt
end
.endc
.end
