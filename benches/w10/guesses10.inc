* starting guesses for the operating point of Wesel10 at code_value and path_value, as guesses.inc
* gives them for Wesel, with the leg lines in the decoder's order of position 3, 4, 2, 5, 1, 6, 0
.param guess_legs = {floor(code_value/128)}
.param guess_t0 = {guess_legs > 6.5 ? 1 : 0} guess_t1 = {guess_legs > 4.5 ? 1 : 0} guess_t2 = {guess_legs > 2.5 ? 1 : 0} guess_t3 = {guess_legs > 0.5 ? 1 : 0} guess_t4 = {guess_legs > 1.5 ? 1 : 0} guess_t5 = {guess_legs > 3.5 ? 1 : 0} guess_t6 = {guess_legs > 5.5 ? 1 : 0}
.include decoder_guesses10.inc
.nodeset v(out)={1.2*code_value/1024} v(xdut.xloop.lad)={1.2*code_value/1024}
+ v(xdut.xloop.vb1)={vdd-1.2} v(xdut.xloop.vb2)=0.9 v(xdut.xloop.xbuffer.tail)={1.41+0.74*1.2*code_value/1024}
+ v(xdut.xloop.xbuffer.mirror)=0.9 v(xdut.xloop.xbuffer.diode)=0.65 v(xdut.xloop.xbuffer.stage)={code_value < 0.5 ? 0.83 : (code_value < 32 ? 0.75 : 0.6)} v(xdut.xloop.xbuffer.rest)=0.83
+ v(xdut.xloop.xbuffer.source)={vdd-1.2} v(xdut.xloop.xbuffer.sa)=0.06 v(xdut.xloop.xbuffer.sb)=0.06 v(atest)=0 v(pad)=0
+ v(xdut.xloop.xlst6.x)={vdd*guess_t6} v(xdut.xloop.xlst6.xb)={vdd*(1-guess_t6)} v(xdut.xloop.t6)={vdd*guess_t6} v(xdut.xloop.tb6)={vdd*(1-guess_t6)}
+ v(xdut.xloop.xlst5.x)={vdd*guess_t5} v(xdut.xloop.xlst5.xb)={vdd*(1-guess_t5)} v(xdut.xloop.t5)={vdd*guess_t5} v(xdut.xloop.tb5)={vdd*(1-guess_t5)}
+ v(xdut.xloop.xlst4.x)={vdd*guess_t4} v(xdut.xloop.xlst4.xb)={vdd*(1-guess_t4)} v(xdut.xloop.t4)={vdd*guess_t4} v(xdut.xloop.tb4)={vdd*(1-guess_t4)}
+ v(xdut.xloop.xlst3.x)={vdd*guess_t3} v(xdut.xloop.xlst3.xb)={vdd*(1-guess_t3)} v(xdut.xloop.t3)={vdd*guess_t3} v(xdut.xloop.tb3)={vdd*(1-guess_t3)}
+ v(xdut.xloop.xlst2.x)={vdd*guess_t2} v(xdut.xloop.xlst2.xb)={vdd*(1-guess_t2)} v(xdut.xloop.t2)={vdd*guess_t2} v(xdut.xloop.tb2)={vdd*(1-guess_t2)}
+ v(xdut.xloop.xlst1.x)={vdd*guess_t1} v(xdut.xloop.xlst1.xb)={vdd*(1-guess_t1)} v(xdut.xloop.t1)={vdd*guess_t1} v(xdut.xloop.tb1)={vdd*(1-guess_t1)}
+ v(xdut.xloop.xlst0.x)={vdd*guess_t0} v(xdut.xloop.xlst0.xb)={vdd*(1-guess_t0)} v(xdut.xloop.t0)={vdd*guess_t0} v(xdut.xloop.tb0)={vdd*(1-guess_t0)}
+ v(xdut.xloop.xls6.x)={vdd*guess_b6} v(xdut.xloop.xls6.xb)={vdd*(1-guess_b6)} v(xdut.xloop.d6)={vdd*guess_b6} v(xdut.xloop.db6)={vdd*(1-guess_b6)}
+ v(xdut.xloop.xls5.x)={vdd*guess_b5} v(xdut.xloop.xls5.xb)={vdd*(1-guess_b5)} v(xdut.xloop.d5)={vdd*guess_b5} v(xdut.xloop.db5)={vdd*(1-guess_b5)}
+ v(xdut.xloop.xls4.x)={vdd*guess_b4} v(xdut.xloop.xls4.xb)={vdd*(1-guess_b4)} v(xdut.xloop.d4)={vdd*guess_b4} v(xdut.xloop.db4)={vdd*(1-guess_b4)}
+ v(xdut.xloop.xls3.x)={vdd*guess_b3} v(xdut.xloop.xls3.xb)={vdd*(1-guess_b3)} v(xdut.xloop.d3)={vdd*guess_b3} v(xdut.xloop.db3)={vdd*(1-guess_b3)}
+ v(xdut.xloop.xls2.x)={vdd*guess_b2} v(xdut.xloop.xls2.xb)={vdd*(1-guess_b2)} v(xdut.xloop.d2)={vdd*guess_b2} v(xdut.xloop.db2)={vdd*(1-guess_b2)}
+ v(xdut.xloop.xls1.x)={vdd*guess_b1} v(xdut.xloop.xls1.xb)={vdd*(1-guess_b1)} v(xdut.xloop.d1)={vdd*guess_b1} v(xdut.xloop.db1)={vdd*(1-guess_b1)}
+ v(xdut.xloop.xls0.x)={vdd*guess_b0} v(xdut.xloop.xls0.xb)={vdd*(1-guess_b0)} v(xdut.xloop.d0)={vdd*guess_b0} v(xdut.xloop.db0)={vdd*(1-guess_b0)}
+ v(xdut.xloop.xls_pre1.x)=0 v(xdut.xloop.xls_pre1.xb)={vdd} v(xdut.xloop.en_pre1_hv)=0 v(xdut.xloop.en_pre1_hvb)={vdd}
+ v(xdut.xloop.xls_pre2.x)=0 v(xdut.xloop.xls_pre2.xb)={vdd} v(xdut.xloop.en_pre2_hv)=0 v(xdut.xloop.en_pre2_hvb)={vdd}
+ v(xdut.xloop.xls_lad.x)=0 v(xdut.xloop.xls_lad.xb)={vdd} v(xdut.xloop.en_lad_hv)=0 v(xdut.xloop.en_lad_hvb)={vdd}
+ v(xdut.xloop.xls_lift.x)={code_value < 0.5 ? vdd : 0} v(xdut.xloop.xls_lift.xb)={code_value < 0.5 ? 0 : vdd}
+ v(xdut.xloop.lift)={code_value < 0.5 ? vdd : 0} v(xdut.xloop.lift_b)={code_value < 0.5 ? 0 : vdd}
+ v(xdut.xloop.xls_buf.x)={vdd*path_value} v(xdut.xloop.xls_buf.xb)={vdd*(1-path_value)}
+ v(xdut.xloop.en_buf_hv)={vdd*path_value} v(xdut.xloop.en_buf_hvb)={vdd*(1-path_value)}
