* two cells, written for the extraction tests
.subckt cell a b vdd
xload b a vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=2
xpass a b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends cell
.subckt ring_core in out vdd
x1 in mid vdd cell
x2 mid out vdd cell
.ends ring_core
