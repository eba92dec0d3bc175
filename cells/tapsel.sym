v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @mult=1 @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 200 {}
B 5 -62.5 7.5 -57.5 12.5 {name=ap dir=in}
T {ap} -55 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=an dir=in}
T {an} -55 25 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=bp dir=in}
T {bp} -55 45 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=bn dir=in}
T {bn} -55 65 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=sel dir=in}
T {sel} -55 85 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=outp dir=out}
T {outp} -55 105 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=outn dir=out}
T {outn} -55 125 0 0 0.15 0.15 {}
B 5 -62.5 147.5 -57.5 152.5 {name=vdd dir=inout}
T {vdd} -55 145 0 0 0.15 0.15 {}
B 5 -62.5 167.5 -57.5 172.5 {name=vss dir=inout}
T {vss} -55 165 0 0 0.15 0.15 {}
T {@symname mult=@mult} -55 -30 0 0 0.2 0.2 {}
T {the @mult=1 token in format puts the parameter on the cell's own .subckt line} -55 210 0 0 0.1 0.1 {}
