* A small sccore in the form that Magic's extraction writes (tests of
* bench::core_caps): the schematic's port order, MIM lines with l= before w=,
* a shorted dummy MIM, C lines of wiring, flat device names. Sizes are not the
* product's: each branch is one or two MIMs, so the known answers are simple
* (Cu = 2 fF x 8.15^2 = 132.845 fF with the stand-in models). The ratio
* pin's added capacitors copy each branch's (Cin2 = Cin, Cl2b = Cl2, Cl1b =
* Cl1, Cd2 and its trim = Cd and its trim), so every branch doubles at ratio
* high and none moves at ratio low.
.subckt sccore vdd vss agnd in bp lp vg1 vg2 p1 p1b p2 p2b p1e p1eb p2e p2eb trim0 trim1 trim2 trim3 ratio
* integrating capacitors: CI1 two units, CI2 two units
X0 vg1 bp sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X1 vg1 bp sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X2 vg2 lp sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X3 vg2 lp sky130_fd_pr__cap_mim_m3_1 l=8 w=8
* branches: Cin (4 x 8 um), Cl2 and Cl1 one unit each, Cd 2 x 2 um, trim bits 1 x 1 um
X4 cin_r cin_l sky130_fd_pr__cap_mim_m3_1 l=8 w=4
X5 cl2_r cl2_l sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X6 cl1_r cl1_l sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X7 cd_r cd_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 cd_r ct0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 cd_r ct1 sky130_fd_pr__cap_mim_m3_1 l=1 w=2
X10 cd_r ct2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 cd_r ct3 sky130_fd_pr__cap_mim_m3_1 l=2 w=4
* a dummy, both plates on agnd
X12 agnd agnd sky130_fd_pr__cap_mim_m3_1 l=8 w=8
* wiring: lp couples 5 fF into vg1 and bp 3 fF into vg2; bp 30 fF to substrate
C0 lp vg1 5f
C1 bp vg2 3f
C2 bp vss 30f
* switches of A's branches (left: source in p1, agnd in p2; right: vg1 in p1e, agnd in p2e)
X20 in p1 cin_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X21 agnd p2 cin_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X22 cin_r p1e vg1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X23 cin_r p2e agnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X24 lp p1 cl2_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X25 agnd p2 cl2_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X26 cl2_r p1e vg1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X27 cl2_r p2e agnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X28 bp p1 cd_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X29 agnd p2 cd_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X30 cd_r p1e vg1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X31 cd_r p2e agnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
* B's branch (left: bp in p1, agnd in p2; right: agnd in p1e, vg2 in p2e)
X32 bp p1 cl1_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X33 agnd p2 cl1_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X34 cl1_r p1e agnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X35 cl1_r p2e vg2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
* trim: bit k on joins ctk to cd_l, off to agnd (inverters give trimkb)
X40 cd_l trim0 ct0 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X41 agnd trim0b ct0 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X42 cd_l trim1 ct1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X43 agnd trim1b ct1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X44 cd_l trim2 ct2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X45 agnd trim2b ct2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X46 cd_l trim3 ct3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X47 agnd trim3b ct3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X50 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X51 trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
X52 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X53 trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
X54 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X55 trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
X56 trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X57 trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
* ratio high: the added capacitors, each joined to its branch's plates by
* series switches on ratio and held at agnd on ratiob
X60 cin2_r cin2_l sky130_fd_pr__cap_mim_m3_1 l=8 w=4
X61 cl2b_r cl2b_l sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X62 cl1b_r cl1b_l sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X63 cd2_r cd2_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X64 cd2_r ct20 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X65 cd2_r ct21 sky130_fd_pr__cap_mim_m3_1 l=1 w=2
X66 cd2_r ct22 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X67 cd2_r ct23 sky130_fd_pr__cap_mim_m3_1 l=2 w=4
X70 cin_l ratio cin2_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
X71 cin_r ratio cin2_r vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
X72 agnd ratiob cin2_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
X73 agnd ratiob cin2_r vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
X74 cl2_l ratio cl2b_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
X75 cl2_r ratio cl2b_r vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
X76 agnd ratiob cl2b_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
X77 agnd ratiob cl2b_r vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
X78 cl1_l ratio cl1b_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
X79 cl1_r ratio cl1b_r vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
X80 agnd ratiob cl1b_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
X81 agnd ratiob cl1b_r vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
X82 cd_l ratio cd2_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
X83 cd_r ratio cd2_r vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
X84 agnd ratiob cd2_l vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
X85 agnd ratiob cd2_r vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
X86 cd2_l trim0 ct20 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X87 agnd trim0b ct20 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X88 cd2_l trim1 ct21 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X89 agnd trim1b ct21 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X90 cd2_l trim2 ct22 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X91 agnd trim2b ct22 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X92 cd2_l trim3 ct23 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X93 agnd trim3b ct23 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5
X94 ratiob ratio vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X95 ratiob ratio vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
.ends
