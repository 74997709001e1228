* guesses for the code-0 decoder at code_value, and the bits of code_value
* the decoder's stack nodes need their own guesses, or the operating point fails at some codes: a
* node with every PMOS above it on sits at VDDD, one with every PMOS below it on at the output (0 V
* unless the code is 0), and one with neither between the two
.param guess_b7 = {floor(code_value/128)-2*floor(code_value/256)} guess_b6 = {floor(code_value/64)-2*floor(code_value/128)}
+ guess_b5 = {floor(code_value/32)-2*floor(code_value/64)} guess_b4 = {floor(code_value/16)-2*floor(code_value/32)}
+ guess_b3 = {floor(code_value/8)-2*floor(code_value/16)} guess_b2 = {floor(code_value/4)-2*floor(code_value/8)}
+ guess_b1 = {floor(code_value/2)-2*floor(code_value/4)} guess_b0 = {code_value-2*floor(code_value/2)}
+ guess_high = {code_value < 15.5 ? 1 : 0} guess_low = {code_value - 16*floor(code_value/16) < 0.5 ? 1 : 0}
.include decoder_nodesets.inc
