* the core's input at level_value behind about 9 kohm, the ladder's output resistance, and its bias
* and 5 pF load; each deck adds its supply and the buffer
.param level_value = 0.6
vlevel level 0 {level_value}
xladder_r level lad vssa rppd w=3e-6 l=104e-6 b=0
xbias vb1 vb2 vdda vssa wesel_bias
cout out 0 5p
