* starting guesses for the operating point at code_value and path_value, which each deck sets
* every latch starts on its settled side, so no operating point needs gmin, source stepping or the
* transient fallback. At the lowest codes the driver is out of saturation and its gate sits higher,
* and at code 0 the rest switch holds it near 0.83 V
* the decoder's stack nodes need their own guesses, or the operating point fails at some codes: a
* node with every PMOS above it on sits at VDDD, one with every PMOS below it on at the output (0 V
* unless the code is 0), and one with neither between the two
.param guess_b7 = {floor(code_value/128)-2*floor(code_value/256)} guess_b6 = {floor(code_value/64)-2*floor(code_value/128)}
+ guess_b5 = {floor(code_value/32)-2*floor(code_value/64)} guess_b4 = {floor(code_value/16)-2*floor(code_value/32)}
+ guess_b3 = {floor(code_value/8)-2*floor(code_value/16)} guess_b2 = {floor(code_value/4)-2*floor(code_value/8)}
+ guess_b1 = {floor(code_value/2)-2*floor(code_value/4)} guess_b0 = {code_value-2*floor(code_value/2)}
+ guess_high = {code_value < 15.5 ? 1 : 0} guess_low = {code_value - 16*floor(code_value/16) < 0.5 ? 1 : 0}
.nodeset v(out)={1.2*code_value/256} v(xdut.xloop.lad)={1.2*code_value/256}
+ v(xdut.xloop.vb1)={vdd-1.2} v(xdut.xloop.vb2)=0.9 v(xdut.xloop.xbuffer.tail)={1.4+1.2*code_value/256}
+ v(xdut.xloop.xbuffer.mirror)=0.9 v(xdut.xloop.xbuffer.diode)=0.65 v(xdut.xloop.xbuffer.stage)={code_value < 0.5 ? 0.83 : (code_value < 8 ? 0.75 : 0.6)} v(xdut.xloop.xbuffer.rest)=0.83
+ v(xdut.xloop.xbuffer.source)={vdd-1.2} v(atest)=0 v(pad)=0
+ v(xdut.xloop.xls7.x)={vdd*(floor(code_value/128)-2*floor(code_value/256))} v(xdut.xloop.xls7.xb)={vdd*(1-(floor(code_value/128)-2*floor(code_value/256)))} v(xdut.xloop.d7)={vdd*(floor(code_value/128)-2*floor(code_value/256))} v(xdut.xloop.db7)={vdd*(1-(floor(code_value/128)-2*floor(code_value/256)))}
+ v(xdut.xloop.xls6.x)={vdd*(floor(code_value/64)-2*floor(code_value/128))} v(xdut.xloop.xls6.xb)={vdd*(1-(floor(code_value/64)-2*floor(code_value/128)))} v(xdut.xloop.d6)={vdd*(floor(code_value/64)-2*floor(code_value/128))} v(xdut.xloop.db6)={vdd*(1-(floor(code_value/64)-2*floor(code_value/128)))}
+ v(xdut.xloop.xls5.x)={vdd*(floor(code_value/32)-2*floor(code_value/64))} v(xdut.xloop.xls5.xb)={vdd*(1-(floor(code_value/32)-2*floor(code_value/64)))} v(xdut.xloop.d5)={vdd*(floor(code_value/32)-2*floor(code_value/64))} v(xdut.xloop.db5)={vdd*(1-(floor(code_value/32)-2*floor(code_value/64)))}
+ v(xdut.xloop.xls4.x)={vdd*(floor(code_value/16)-2*floor(code_value/32))} v(xdut.xloop.xls4.xb)={vdd*(1-(floor(code_value/16)-2*floor(code_value/32)))} v(xdut.xloop.d4)={vdd*(floor(code_value/16)-2*floor(code_value/32))} v(xdut.xloop.db4)={vdd*(1-(floor(code_value/16)-2*floor(code_value/32)))}
+ v(xdut.xloop.xls3.x)={vdd*(floor(code_value/8)-2*floor(code_value/16))} v(xdut.xloop.xls3.xb)={vdd*(1-(floor(code_value/8)-2*floor(code_value/16)))} v(xdut.xloop.d3)={vdd*(floor(code_value/8)-2*floor(code_value/16))} v(xdut.xloop.db3)={vdd*(1-(floor(code_value/8)-2*floor(code_value/16)))}
+ v(xdut.xloop.xls2.x)={vdd*(floor(code_value/4)-2*floor(code_value/8))} v(xdut.xloop.xls2.xb)={vdd*(1-(floor(code_value/4)-2*floor(code_value/8)))} v(xdut.xloop.d2)={vdd*(floor(code_value/4)-2*floor(code_value/8))} v(xdut.xloop.db2)={vdd*(1-(floor(code_value/4)-2*floor(code_value/8)))}
+ v(xdut.xloop.xls1.x)={vdd*(floor(code_value/2)-2*floor(code_value/4))} v(xdut.xloop.xls1.xb)={vdd*(1-(floor(code_value/2)-2*floor(code_value/4)))} v(xdut.xloop.d1)={vdd*(floor(code_value/2)-2*floor(code_value/4))} v(xdut.xloop.db1)={vdd*(1-(floor(code_value/2)-2*floor(code_value/4)))}
+ v(xdut.xloop.xls0.x)={vdd*(floor(code_value/1)-2*floor(code_value/2))} v(xdut.xloop.xls0.xb)={vdd*(1-(floor(code_value/1)-2*floor(code_value/2)))} v(xdut.xloop.d0)={vdd*(floor(code_value/1)-2*floor(code_value/2))} v(xdut.xloop.db0)={vdd*(1-(floor(code_value/1)-2*floor(code_value/2)))}
+ v(xdut.xloop.xls_pre1.x)=0 v(xdut.xloop.xls_pre1.xb)={vdd} v(xdut.xloop.en_pre1_hv)=0 v(xdut.xloop.en_pre1_hvb)={vdd}
+ v(xdut.xloop.xls_pre2.x)=0 v(xdut.xloop.xls_pre2.xb)={vdd} v(xdut.xloop.en_pre2_hv)=0 v(xdut.xloop.en_pre2_hvb)={vdd}
+ v(xdut.xloop.xls_lad.x)=0 v(xdut.xloop.xls_lad.xb)={vdd} v(xdut.xloop.en_lad_hv)=0 v(xdut.xloop.en_lad_hvb)={vdd}
+ v(xdut.xloop.zero_high)={vddd*guess_high} v(xdut.xloop.zero_low)={vddd*guess_low} v(xdut.xloop.code_zero)={code_value < 0.5 ? vddd : 0}
+ v(xdut.xloop.xzero.net4)={vddd*(1-guess_high*guess_low)} v(xdut.xloop.xzero.net2)={vddd*0.5*(1-guess_low)}
+ v(xdut.xloop.xzero_high.net3)={vddd*((1-guess_b7) + (1-(1-guess_b7))*(1-(1-guess_b6)*(1-guess_b5)*(1-guess_b4))*0.5)}
+ v(xdut.xloop.xzero_high.net2)={vddd*((1-guess_b7)*(1-guess_b6) + (1-(1-guess_b7)*(1-guess_b6))*(1-(1-guess_b5)*(1-guess_b4))*0.5)}
+ v(xdut.xloop.xzero_high.net1)={vddd*((1-guess_b7)*(1-guess_b6)*(1-guess_b5) + (1-(1-guess_b7)*(1-guess_b6)*(1-guess_b5))*(1-(1-guess_b4))*0.5)}
+ v(xdut.xloop.xzero_low.net3)={vddd*((1-guess_b3) + (1-(1-guess_b3))*(1-(1-guess_b2)*(1-guess_b1)*(1-guess_b0))*0.5)}
+ v(xdut.xloop.xzero_low.net2)={vddd*((1-guess_b3)*(1-guess_b2) + (1-(1-guess_b3)*(1-guess_b2))*(1-(1-guess_b1)*(1-guess_b0))*0.5)}
+ v(xdut.xloop.xzero_low.net1)={vddd*((1-guess_b3)*(1-guess_b2)*(1-guess_b1) + (1-(1-guess_b3)*(1-guess_b2)*(1-guess_b1))*(1-(1-guess_b0))*0.5)}
+ v(xdut.xloop.xls_lift.x)={code_value < 0.5 ? vdd : 0} v(xdut.xloop.xls_lift.xb)={code_value < 0.5 ? 0 : vdd}
+ v(xdut.xloop.lift)={code_value < 0.5 ? vdd : 0} v(xdut.xloop.lift_b)={code_value < 0.5 ? 0 : vdd}
+ v(xdut.xloop.xls_buf.x)={vdd*path_value} v(xdut.xloop.xls_buf.xb)={vdd*(1-path_value)}
+ v(xdut.xloop.en_buf_hv)={vdd*path_value} v(xdut.xloop.en_buf_hvb)={vdd*(1-path_value)}
