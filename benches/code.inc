* logic supply and the cutoff code at its levels, 1 kohm a pin; code 32 is
* the default, and a run may set another
.param code = 32
vddd vddd 0 {vddd}
vcode0 codesrc0 0 {vddd*(floor(code/1)-2*floor(code/2))}
vcode1 codesrc1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vcode2 codesrc2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vcode3 codesrc3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vcode4 codesrc4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vcode5 codesrc5 0 {vddd*(floor(code/32)-2*floor(code/64))}
rcode0 codesrc0 code0 1k
rcode1 codesrc1 code1 1k
rcode2 codesrc2 code2 1k
rcode3 codesrc3 code3 1k
rcode4 codesrc4 code4 1k
rcode5 codesrc5 code5 1k
