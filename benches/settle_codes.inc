* codes 0, 255, 0, 1, 0, 3, 0, 127 and 128, one every 3 us from 2 us, with 1 ns bit edges so that the
* std-cell drivers see real edges. Bits 6 to 2 always move together
vb7 c7 0 pwl(0 0 2u 0 2.001u {vddd} 5u {vddd} 5.001u 0 23u 0 23.001u {vddd})
vb6 c6 0 pwl(0 0 2u 0 2.001u {vddd} 5u {vddd} 5.001u 0 20u 0 20.001u {vddd} 23u {vddd} 23.001u 0)
vb1 c1 0 pwl(0 0 2u 0 2.001u {vddd} 5u {vddd} 5.001u 0 14u 0 14.001u {vddd} 17u {vddd} 17.001u 0
+ 20u 0 20.001u {vddd} 23u {vddd} 23.001u 0)
vb0 c0 0 pwl(0 0 2u 0 2.001u {vddd} 5u {vddd} 5.001u 0 8u 0 8.001u {vddd} 11u {vddd} 11.001u 0
+ 14u 0 14.001u {vddd} 17u {vddd} 17.001u 0 20u 0 20.001u {vddd} 23u {vddd} 23.001u 0)
v5 c5 c6 0
v4 c4 c6 0
v3 c3 c6 0
v2 c2 c6 0
