* Bootstrapped input switch of one half
*
* The main switch stands for every input switch of the half (wmain in um, 128 units' worth). While sample is high
* its gate g sits on the top plate t of the boost capacitor, whose bottom plate b follows vinp. The NMOS that touch g
* have their bodies on b (an isolated p-well in a deep n-well tied to VDDA), and the PMOS that touch t have their
* n-well on t, so that no terminal pair sees more than the supply.

.subckt boot_switch vinp plate sample vdda vddd vss wmain=64 wcap=24 lcap=24

* Sample inverted on VDDD, loaded so that the edges of sample do not kick it past the rails
Xinvn sampleinv sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvp sampleinv sample vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvcap sampleinv vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Delay sample through a weak inverter into a small capacitor: late rises about 1 ns after sample and falls
* several ns after it
Xslow1n slowb sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xslow1p slowb sample vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xslowcap slowb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xslow2n late slowb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xslow2p late slowb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Connect the bottom plate to the input while both copies are high, so that it follows the input only after the
* gate has risen and lets go of it as soon as sample falls
Xnanda connectb late stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnandb stack sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnandc connectb sample vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnandd connectb late vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xconnectn connect connectb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xconnectp connect connectb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinputn b connect vinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinputp b connectb vinp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clamp the bottom plate to VSS from well after sample falls until the gate has taken its charge, and release it
* slowly after the input switch of the bottom plate has closed
Xholdn hold late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xholdp hold late vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp b hold vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Pull the bottom plate down slowly while holding, so that the gate can follow it through the top-plate switch
Xbottom b sampleinv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Boost capacitor, charged to VDDA while the gate is low
Xcap t b sky130_fd_pr__cap_mim_m3_1 w={wcap} l={lcap}
Xcharge t g vdda t sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Top plate onto the gate while y sits on the bottom plate, through a weak switch from the rise of sample so that
* the gate takes its charge without kicking the plates past the supply, and through a strong one once the bottom
* plate follows the input
Xtop g y t t sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtopstrong g ystrong t t sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xstrongn ystrong connect b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstrongp ystrong connectb b vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstrongrelease ystrong connect vddd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfollown y sample b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfollowp y sampleinv b vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease y sample vddd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Discharge the gate onto the bottom plate, never straight to VSS
Xdischarge g y b b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Main switch
Xmain plate g vinp b sky130_fd_pr__nfet_01v8_lvt w={wmain} l=0.15 ad={0.29*wmain} as={0.29*wmain}
+ pd={2*wmain+0.58} ps={2*wmain+0.58}

.ends boot_switch
