v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 380 {}
L 4 80 380 -80 380 {}
L 4 -80 380 -80 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -72.5 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -72.5 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=REF dir=inout}
T {REF} -72.5 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IB dir=inout}
T {IB} -72.5 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=B0 dir=inout}
T {B0} -72.5 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=B1 dir=inout}
T {B1} -72.5 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=B2 dir=inout}
T {B2} -72.5 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=B3 dir=inout}
T {B3} -72.5 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=B4 dir=inout}
T {B4} -72.5 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=B5 dir=inout}
T {B5} -72.5 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=TA dir=inout}
T {TA} -72.5 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=TB dir=inout}
T {TB} -72.5 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=DA dir=inout}
T {DA} -72.5 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=DB dir=inout}
T {DB} -72.5 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=EA dir=inout}
T {EA} -72.5 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=EB dir=inout}
T {EB} -72.5 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=TRF dir=inout}
T {TRF} -72.5 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=TRO dir=inout}
T {TRO} -72.5 334 0 0 0.2 0.2 {}
T {@symname} -60 385 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
