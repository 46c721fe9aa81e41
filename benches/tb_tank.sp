* Bench LC tank of the quad, 250 Ohm differential with Q 8 at 5.5 GHz
.subckt tb_tank vdd rfp rfn

* current meters, positive from the tank into the quad drain
vrfp tankp rfp 0
vrfn tankn rfn 0

* centre-tapped coil, 0.90 nH differential
ltankp vdd tankp 0.45n
ltankn vdd tankn 0.45n

* 0.93 pF differential less the 68 fF that the quad drains add (0.136 pF on each drain)
ctank tankp tankn 0.862p

* The 250 Ohm is split into halves with the midpoint on vdd, so the differential load stays the
* same and the common mode, which otherwise rings with the drain capacitance near 20 GHz, is damped.
rtankp tankp vdd 125
rtankn tankn vdd 125
.ends tb_tank
