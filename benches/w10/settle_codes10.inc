* codes 0, 1023, 0, 1, 0, 12, 0, 511 and 512 from 2 us, with 1 ns line edges so that the std-cell
* drivers see real edges. Lines that move together share one source.
* Every hold is 2.1 us, just over the 2 us that wesel.settle needs, except code 1's. At code 1 the
* driver is deep in triode and OUT creeps down from code 0's rest level with a time constant of about
* 2 us, so code 1 is held 7 us. A 16 us hold lowers that level by 0.03 LSB more at slow_cold
.param edge1 = 2u edge2 = 4.1u edge3 = 6.2u edge4 = 13.2u edge5 = 15.3u edge6 = 17.4u edge7 = 19.5u
+ edge8 = 21.6u

* legs at positions 6, 1 and 0, on at 1023 only
vt6 c13 0 pwl(0 0 {edge1} 0 {edge1+1n} {vddd} {edge2} {vddd} {edge2+1n} 0)
vt1 c8 c13 0
vt0 c7 c13 0

* leg at position 5, the fourth on
vt5 c12 0 pwl(0 0 {edge1} 0 {edge1+1n} {vddd} {edge2} {vddd} {edge2+1n} 0
+ {edge8} 0 {edge8+1n} {vddd})

* legs at positions 4, 3 and 2, the first three on
vt3 c10 0 pwl(0 0 {edge1} 0 {edge1+1n} {vddd} {edge2} {vddd} {edge2+1n} 0
+ {edge7} 0 {edge7+1n} {vddd})
vt4 c11 c10 0
vt2 c9 c10 0

* bits 6, 5, 4 and 1
vb6 c6 0 pwl(0 0 {edge1} 0 {edge1+1n} {vddd} {edge2} {vddd} {edge2+1n} 0
+ {edge7} 0 {edge7+1n} {vddd} {edge8} {vddd} {edge8+1n} 0)
vb5 c5 c6 0
vb4 c4 c6 0
vb1 c1 c6 0

* bits 3 and 2
vb3 c3 0 pwl(0 0 {edge1} 0 {edge1+1n} {vddd} {edge2} {vddd} {edge2+1n} 0
+ {edge5} 0 {edge5+1n} {vddd} {edge6} {vddd} {edge6+1n} 0
+ {edge7} 0 {edge7+1n} {vddd} {edge8} {vddd} {edge8+1n} 0)
vb2 c2 c3 0

* bit 0
vb0 c0 0 pwl(0 0 {edge1} 0 {edge1+1n} {vddd} {edge2} {vddd} {edge2+1n} 0
+ {edge3} 0 {edge3+1n} {vddd} {edge4} {vddd} {edge4+1n} 0
+ {edge7} 0 {edge7+1n} {vddd} {edge8} {vddd} {edge8+1n} 0)
