* Code bits at one code, the parameter code; complements of the bits for the fixture's
* inverters, which follow the supply node sup
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
ec0 c0 0 sup 0 {1-bit0}
ec1 c1 0 sup 0 {1-bit1}
ec2 c2 0 sup 0 {1-bit2}
ec3 c3 0 sup 0 {1-bit3}
ec4 c4 0 sup 0 {1-bit4}
ec5 c5 0 sup 0 {1-bit5}
