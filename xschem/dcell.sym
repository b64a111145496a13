v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 7 -80 -80 -60 -80 {}
L 7 60 -80 80 -80 {}
L 7 60 -40 80 -40 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 60 60 80 60 {}
L 7 60 80 80 80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=Y dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=YB dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=S dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VBP dir=in}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {A} -55 -86 0 0 0.2 0.2 {}
T {Y} 55 -86 0 1 0.2 0.2 {}
T {YB} 55 -46 0 1 0.2 0.2 {}
T {S} -55 -46 0 0 0.2 0.2 {}
T {SB} -55 -26 0 0 0.2 0.2 {}
T {VBN} -55 14 0 0 0.2 0.2 {}
T {VBP} -55 34 0 0 0.2 0.2 {}
T {VDD} 55 54 0 1 0.2 0.2 {}
T {VSS} 55 74 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 -125 0 0 0.2 0.2 {}
