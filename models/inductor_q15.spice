* ==========================================================================================
* inductor_q15.spice: inductors of Q = 15 at 2.45 GHz
* ==========================================================================================

* series and gate inductor
* Numparam knows no pi, so 2*pi is written out as a number.
.subckt ind_series a b l=1n freq=2.45e9
* reactance at freq
.param reactance = {6.283185307179586*freq*l}
Lmain   a     inner  {l}
Rseries inner b      {reactance/15}
.ends ind_series

* feed inductor
* rdc_frac outside 0..1 would make gp negative, so such an instance names the rule and fails.
* With Rshunt across the terminals the DC resistance is rdc || 1/gp, about 0.04% under rdc at 0.1.
.subckt ind_feed a b l=10n rdc_frac=1 freq=2.45e9
.param reactance = {6.283185307179586*freq*l}
.param rdc       = {rdc_frac*reactance/15}
.param gp        = {(reactance/15 - rdc)/(rdc*rdc + reactance*reactance)}
.if (rdc_frac < 0 || rdc_frac > 1)
* rdc_frac out of range
Rrefuse a     b      1 feed_rdc_frac_must_lie_from_0_to_1
.elseif (rdc_frac == 0)
* no series resistor
Lmain   a     b      {l}
Rshunt  a     b      {1/gp}
.elseif (rdc_frac == 1)
* no shunt
Lmain   a     inner  {l}
Rdc     inner b      {rdc}
.else
* series resistor and shunt
Lmain   a     inner  {l}
Rdc     inner b      {rdc}
Rshunt  a     b      {1/gp}
.endif
.ends ind_feed
