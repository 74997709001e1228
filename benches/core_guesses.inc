* starting guesses for the operating point of the drawn core at input level_value
.nodeset v(out)={level_value} v(lad)={level_value} v(vb1)={vdd-1.2} v(vb2)=0.9
+ v(xbuffer.tail)={1.41+0.74*level_value} v(xbuffer.mirror)=0.9 v(xbuffer.diode)=0.65
+ v(xbuffer.stage)={level_value < 0.05 ? 0.7 : 0.6} v(xbuffer.source)={vdd-1.2}
+ v(xbuffer.sa)=0.06 v(xbuffer.sb)=0.06
