* Magic's netlist of the two cells, written for the extraction tests
.subckt ring_core in out vdd
X0 mid in vdd vdd sg13_lv_pmos ad=60f pd=0.7u as=50f ps=0.6u w=0.3u l=0.25u
X1 vdd in mid vdd sg13_lv_pmos ad=40f pd=0.5u as=70f ps=0.9u w=0.3u l=0.25u
X2 in mid vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u
X3 out mid vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.25u
X4 vdd mid out vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.25u
X5 mid out vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u
X6 vdd vdd vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.25u
C0 mid vdd 2.5f
C1 vdd mid 0.5f
C2 in out 1f
C3 x1_a vdd 0.1f
.ends ring_core
