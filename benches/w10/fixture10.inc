* code and enable drivers of Wesel10 on VDDD: fixture.inc drives dac7 (the line of the leg at
* position 0) and the bits dac6 to dac0, and these drive the lines of positions 6 to 1
.include ../fixture.inc
xdrv13 dac13 c13 vddd vssd sg13g2_buf_1
xdrv12 dac12 c12 vddd vssd sg13g2_buf_1
xdrv11 dac11 c11 vddd vssd sg13g2_buf_1
xdrv10 dac10 c10 vddd vssd sg13g2_buf_1
xdrv9 dac9 c9 vddd vssd sg13g2_buf_1
xdrv8 dac8 c8 vddd vssd sg13g2_buf_1
