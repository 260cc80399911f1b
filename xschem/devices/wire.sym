v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist 0 c='cwire'"
template="name=CW1"}
V {}
S {}
E {}
L 4 0 -10 0 0 {}
L 4 -5 0 5 0 {}
L 4 -5 3 5 3 {}
B 5 -2.5 -12.5 2.5 -7.5 {name=p dir=inout}
T {@name} 8 -8 0 0 0.15 0.15 {}
