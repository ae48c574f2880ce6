* Static DAC code from the deck's param code
vcode4 code4_src 0 {vdd_logic*floor(code/16)}
vcode3 code3_src 0 {vdd_logic*(floor(code/8)-2*floor(code/16))}
vcode2 code2_src 0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
vcode1 code1_src 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
vcode0 code0_src 0 {vdd_logic*(code-2*floor(code/2))}
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
