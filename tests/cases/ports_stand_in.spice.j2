* Stand-in for icfia_gm with figures known by hand, for the tests of the sign-off bench gmcell
.subckt icfia_gm VDD VSS INP INN ONP ONN OPP OPN IBP VREF
RBIAS VDD IBP 1meg

* Gm against common mode, a slope and two steps between sweep points
* The headroom factors change Gm by a planted fraction below a knee of the
* NMOS-pair drains and above a knee of the PMOS-pair drains.
BPAIR ONP ONN I = {{ "%.9e" | format(sign * gm_s / 2) }} * (v(INP) - v(INN))
+ * (1 + {{ slope }} * (v(INP) + v(INN)) / 2
+ + {{ first_step }} * u((v(INP) + v(INN)) / 2 - {{ first_at }})
+ + {{ second_step }} * u((v(INP) + v(INN)) / 2 - {{ second_at }}))
+ * {{ top_law }}
+ * {{ bottom_law }}
.ends icfia_gm
