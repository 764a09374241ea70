* slab.va at chosen codes: offset as the output over 20, and input noise at 1 kHz
vsup vdd 0 1.8
vrefsrc ref 0 0.9
vsigp inp 0 0.9 ac 1
vsign inn 0 0.9
vcode codev 0 0
.func codebit(n, k) {floor(n/pow(2, k)) - 2*floor(n/pow(2, k + 1))}
bb0 b0 0 v=1.8*codebit(floor(v(codev) + 0.5), 0)
bb1 b1 0 v=1.8*codebit(floor(v(codev) + 0.5), 1)
bb2 b2 0 v=1.8*codebit(floor(v(codev) + 0.5), 2)
bb3 b3 0 v=1.8*codebit(floor(v(codev) + 0.5), 3)
bb4 b4 0 v=1.8*codebit(floor(v(codev) + 0.5), 4)
bb5 b5 0 v=1.8*codebit(floor(v(codev) + 0.5), 5)
nch vdd 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_case
.model slab_case slab gain=19.5 fpole1=300k vos_mid=-0.2m vos_step=0.3m en_white=30n flicker_corner=4k flicker_exponent=1
.control
dc vcode 0 63 1
let vos = 1000*(v(out) - v(ref))/20
let vos_0 = vos[0]
let vos_1 = vos[1]
let vos_32 = vos[32]
let vos_63 = vos[63]
print vos_0 vos_1 vos_32 vos_63
noise v(out,ref) vsigp lin 2 1k 2k
setplot noise1
let en_1k = inoise_spectrum[0]
let gain_1k = onoise_spectrum[0]/inoise_spectrum[0]
print en_1k gain_1k
.endc
.end
