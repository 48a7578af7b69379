* Estimated wire loads inside ring_core. The extracted core holds its own wiring, so only a bench that runs
* the core's schematic adds this file to its copy of tauringtrim, with the ports on the macro's nets of the same name.
.subckt core_wires p1 n1 p2 n2 p3 n3 p4 n4 rlow rhigh vss

* each cell's own output
xcell1p p1 vss cparasitic c=5f
xcell1n n1 vss cparasitic c=5f
xcell2p p2 vss cparasitic c=5f
xcell2n n2 vss cparasitic c=5f
xcell3p p3 vss cparasitic c=5f
xcell3n n3 vss cparasitic c=5f
xcell4p p4 vss cparasitic c=5f
xcell4n n4 vss cparasitic c=5f
xreplicap rlow vss cparasitic c=5f
xreplican rhigh vss cparasitic c=5f

* wire between stages
xwire1p p1 vss cparasitic c=3f
xwire1n n1 vss cparasitic c=3f
xwire2p p2 vss cparasitic c=3f
xwire2n n2 vss cparasitic c=3f
xwire3p p3 vss cparasitic c=3f
xwire3n n3 vss cparasitic c=3f
xwire4p p4 vss cparasitic c=6f
xwire4n n4 vss cparasitic c=6f
.ends core_wires
