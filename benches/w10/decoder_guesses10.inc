* the code-0 decoder of Wesel10 reads line t3 (the first leg on) where Wesel reads bit 7, so the
* stack guesses of decoder_nodesets.inc take that line's level as guess_b7
.param guess_b7 = {guess_t3} guess_b6 = {floor(code_value/64)-2*floor(code_value/128)}
+ guess_b5 = {floor(code_value/32)-2*floor(code_value/64)} guess_b4 = {floor(code_value/16)-2*floor(code_value/32)}
+ guess_b3 = {floor(code_value/8)-2*floor(code_value/16)} guess_b2 = {floor(code_value/4)-2*floor(code_value/8)}
+ guess_b1 = {floor(code_value/2)-2*floor(code_value/4)} guess_b0 = {code_value-2*floor(code_value/2)}
+ guess_high = {code_value < 15.5 ? 1 : 0} guess_low = {code_value - 16*floor(code_value/16) < 0.5 ? 1 : 0}
.include ../decoder_nodesets.inc
