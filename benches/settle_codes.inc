* codes 0, 255, 0, 1, 0, 3, 0, 127 and 128 from 2 us, with 1 ns bit edges so that the std-cell
* drivers see real edges. The holds at code 0 and at code 1 last 5 us, long enough for a loop that
* winds the driver's gate up at code 0 to come to rest, and every other hold 3 us. Bits 6 to 2 move
* together
vb7 c7 0 pwl(0 0 2u 0 2.001u {vddd} 5u {vddd} 5.001u 0 31u 0 31.001u {vddd})
vb6 c6 0 pwl(0 0 2u 0 2.001u {vddd} 5u {vddd} 5.001u 0 28u 0 28.001u {vddd} 31u {vddd} 31.001u 0)
vb1 c1 0 pwl(0 0 2u 0 2.001u {vddd} 5u {vddd} 5.001u 0 20u 0 20.001u {vddd} 23u {vddd} 23.001u 0
+ 28u 0 28.001u {vddd} 31u {vddd} 31.001u 0)
vb0 c0 0 pwl(0 0 2u 0 2.001u {vddd} 5u {vddd} 5.001u 0 10u 0 10.001u {vddd} 15u {vddd} 15.001u 0
+ 20u 0 20.001u {vddd} 23u {vddd} 23.001u 0 28u 0 28.001u {vddd} 31u {vddd} 31.001u 0)
v5 c5 c6 0
v4 c4 c6 0
v3 c3 c6 0
v2 c2 c6 0
