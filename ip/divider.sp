* divider: four div23 cells, n = 16 + p0 + 2 p1 + 4 p2 + 8 p3
* fdiv is the first cell's modout, high for one fin period once every n
.subckt divider fin fdiv p0 p1 p2 p3 vdd vss
X0 fin f1 m1 fdiv p0 vdd vss div23
X1 f1 f2 m2 m1 p1 vdd vss div23
X2 f2 f3 m3 m2 p2 vdd vss div23
X3 f3 f4 vdd m3 p3 vdd vss div23

* wiring
Cf1 f1 vss {cwire}
Cf2 f2 vss {cwire}
Cf3 f3 vss {cwire}
Cf4 f4 vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cm3 m3 vss {cwire}
.ends divider
