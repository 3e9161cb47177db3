v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* comparator.sym    Comparator symbol for the CACE benches
* ===========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 0 -80 0 -60 {}
L 4 0 100 0 120 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INM dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBL dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBC dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VBH dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {INP} -75 -46 0 0 0.15 0.15 {}
T {INM} -75 -26 0 0 0.15 0.15 {}
T {VBN} -75 -6 0 0 0.15 0.15 {}
T {VBP} -75 14 0 0 0.15 0.15 {}
T {VBL} -75 34 0 0 0.15 0.15 {}
T {VBC} -75 54 0 0 0.15 0.15 {}
T {VBH} -75 74 0 0 0.15 0.15 {}
T {OUT} 50 -6 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
