* Wire loads inside ring_core, taken from Magic's extraction of the drawn core (each net's whole
* capacitance, couplings included, lumped to ground). The extracted core holds its own wiring, so only a
* bench that runs the core's schematic adds this file to its copy of tauringtrim, with the ports on the
* macro's nets of the same name.
.subckt core_wires p1 n1 p2 n2 p3 n3 p4 n4 rlow rhigh vss

* each cell's own output
xcell1p p1 vss cparasitic c=31.1f
xcell1n n1 vss cparasitic c=31.9f
xcell2p p2 vss cparasitic c=31.1f
xcell2n n2 vss cparasitic c=31.9f
xcell3p p3 vss cparasitic c=31.1f
xcell3n n3 vss cparasitic c=31.9f
xcell4p p4 vss cparasitic c=31.1f
xcell4n n4 vss cparasitic c=31.9f
xreplicap rlow vss cparasitic c=31.1f
xreplican rhigh vss cparasitic c=31.9f

* wire between stages, stage 4 back to stage 1 the longest
xwire1p p1 vss cparasitic c=8.1f
xwire1n n1 vss cparasitic c=8.7f
xwire2p p2 vss cparasitic c=8.0f
xwire2n n2 vss cparasitic c=8.9f
xwire3p p3 vss cparasitic c=8.2f
xwire3n n3 vss cparasitic c=8.7f
xwire4p p4 vss cparasitic c=15.4f
xwire4n n4 vss cparasitic c=15.2f
.ends core_wires
