* ----------------------------------------------------------------------------
* tank_inductor.spice   lumped centre-tapped tank inductor
* ----------------------------------------------------------------------------
* 3.0 nH differential, Q = 10 at 4 GHz, 30 fF per side. Magic extracts no
* inductance, so this model stays outside the drawn core.

.subckt tank_inductor tank_p tank_n centre vss
.param l_half = 1.5n
.param r_half = {2*3.14159265*4e9*3.0n/10/2}

* halves, uncoupled
l_p        tank_p    node_p    {l_half}
r_p        node_p    centre    {r_half}
l_n        tank_n    node_n    {l_half}
r_n        node_n    centre    {r_half}

* winding capacitance
c_p        tank_p    vss       30f
c_n        tank_n    vss       30f
.ends tank_inductor
