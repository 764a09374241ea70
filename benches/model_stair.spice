* Code bits for the model bench: the staircase of code_stair.spice, code 0 to 63 one code
* every tcode, or code 32 (100000) at any time while node hold sits at 1 V
.func codeint(x) {floor(x)}
.func codebit(n, k) {floor(n/pow(2, k)) - 2*floor(n/pow(2, k + 1))}
.func codemix(x) {min(10*(x - codeint(x)), 1)}
.func codelevel(x, k) {(1 - codemix(x))*codebit(max(codeint(x) - 1, 0), k) + codemix(x)*codebit(codeint(x), k)}
vhold hold 0 1
bc0 c0 0 v={vdd}*(1 - (1 - v(hold))*codelevel(time/tcode, 0))
bc1 c1 0 v={vdd}*(1 - (1 - v(hold))*codelevel(time/tcode, 1))
bc2 c2 0 v={vdd}*(1 - (1 - v(hold))*codelevel(time/tcode, 2))
bc3 c3 0 v={vdd}*(1 - (1 - v(hold))*codelevel(time/tcode, 3))
bc4 c4 0 v={vdd}*(1 - (1 - v(hold))*codelevel(time/tcode, 4))
bc5 c5 0 v={vdd}*(1 - max(v(hold), codelevel(time/tcode, 5)))
