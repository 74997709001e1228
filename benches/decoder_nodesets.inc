.nodeset v(xdut.xloop.zero_high)={vddd*guess_high} v(xdut.xloop.zero_low)={vddd*guess_low} v(xdut.xloop.code_zero)={code_value < 0.5 ? vddd : 0}
+ v(xdut.xloop.xzero.net4)={vddd*(1-guess_high*guess_low)} v(xdut.xloop.xzero.net2)={vddd*0.5*(1-guess_low)}
+ v(xdut.xloop.xzero_high.net3)={vddd*((1-guess_b7) + (1-(1-guess_b7))*(1-(1-guess_b6)*(1-guess_b5)*(1-guess_b4))*0.5)}
+ v(xdut.xloop.xzero_high.net2)={vddd*((1-guess_b7)*(1-guess_b6) + (1-(1-guess_b7)*(1-guess_b6))*(1-(1-guess_b5)*(1-guess_b4))*0.5)}
+ v(xdut.xloop.xzero_high.net1)={vddd*((1-guess_b7)*(1-guess_b6)*(1-guess_b5) + (1-(1-guess_b7)*(1-guess_b6)*(1-guess_b5))*(1-(1-guess_b4))*0.5)}
+ v(xdut.xloop.xzero_low.net3)={vddd*((1-guess_b3) + (1-(1-guess_b3))*(1-(1-guess_b2)*(1-guess_b1)*(1-guess_b0))*0.5)}
+ v(xdut.xloop.xzero_low.net2)={vddd*((1-guess_b3)*(1-guess_b2) + (1-(1-guess_b3)*(1-guess_b2))*(1-(1-guess_b1)*(1-guess_b0))*0.5)}
+ v(xdut.xloop.xzero_low.net1)={vddd*((1-guess_b3)*(1-guess_b2)*(1-guess_b1) + (1-(1-guess_b3)*(1-guess_b2)*(1-guess_b1))*(1-(1-guess_b0))*0.5)}
