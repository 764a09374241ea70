* Code bits from the voltage of node codev (one volt a code), so that a dc sweep of the
* source driving codev steps the code; complements of the bits for the fixture's inverters,
* which follow the supply node sup
.func codebit(n, k) {floor(n/pow(2, k)) - 2*floor(n/pow(2, k + 1))}
bc0 c0 0 v=v(sup)*(1 - codebit(floor(v(codev) + 0.5), 0))
bc1 c1 0 v=v(sup)*(1 - codebit(floor(v(codev) + 0.5), 1))
bc2 c2 0 v=v(sup)*(1 - codebit(floor(v(codev) + 0.5), 2))
bc3 c3 0 v=v(sup)*(1 - codebit(floor(v(codev) + 0.5), 3))
bc4 c4 0 v=v(sup)*(1 - codebit(floor(v(codev) + 0.5), 4))
bc5 c5 0 v=v(sup)*(1 - codebit(floor(v(codev) + 0.5), 5))
