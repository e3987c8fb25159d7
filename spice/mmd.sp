.subckt mmd ckvco p0 p1 p2 p3 p4 ckmod ckmod_last vdd vss

* ratio inputs
xbuf0 p0 pbuf0 vdd vss buffer out=2
xbuf1 p1 pbuf1 vdd vss buffer out=2
xbuf2 p2 pbuf2 vdd vss buffer out=2
xbuf3 p3 pbuf3 vdd vss buffer out=2
xbuf4 p4 pbuf4 vdd vss buffer out=2

* ratio register
* A short pulse on the rising edge of the third modulus output opens the latches
* about two input periods before ckmod. The cells read the ratio only after ckmod,
* so a ratio written after one ckmod edge sets the cycle that follows the next one.
Ndl1n dl1 rclk vss vss nmos_rvt l=80n nfin=1 $ sets the pulse width
Ndl1p dl1 rclk vdd vdd pmos_rvt l=80n nfin=1 $ sets the pulse width
Ndl2n dl2 dl1 vss vss nmos_rvt l=80n nfin=1 $ sets the pulse width
Ndl2p dl2 dl1 vdd vdd pmos_rvt l=80n nfin=1 $ sets the pulse width
Ndl3n dl3 dl2 vss vss nmos_rvt l=80n nfin=1 $ sets the pulse width
Ndl3p dl3 dl2 vdd vdd pmos_rvt l=80n nfin=1 $ sets the pulse width
Npa pulseb rclk pm vss nmos_rvt l=20n nfin=1 $ pulse gate
Npb pm dl3 vss vss nmos_rvt l=20n nfin=1 $ pulse gate
Npc pulseb rclk vdd vdd pmos_rvt l=20n nfin=1 $ pulse gate
Npd pulseb dl3 vdd vdd pmos_rvt l=20n nfin=1 $ pulse gate
Npen pulse pulseb vss vss nmos_rvt l=20n nfin=2 $ five latch gates and the ckmod_last set
Npep pulse pulseb vdd vdd pmos_rvt l=20n nfin=2 $ five latch gates and the ckmod_last set

Nr0a ratio0 pulse pbuf0 vss nmos_rvt l=20n nfin=2 $ writes through the keeper
Nr0b ratio0 pulseb pbuf0 vdd pmos_rvt l=20n nfin=2 $ writes through the keeper
Nr0in ratiob0 ratio0 vss vss nmos_rvt l=20n nfin=1 $ keeper loop
Nr0ip ratiob0 ratio0 vdd vdd pmos_rvt l=20n nfin=1 $ keeper loop
Nr0kn ratio0 ratiob0 vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nr0kp ratio0 ratiob0 vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nr1a ratio1 pulse pbuf1 vss nmos_rvt l=20n nfin=2 $ writes through the keeper
Nr1b ratio1 pulseb pbuf1 vdd pmos_rvt l=20n nfin=2 $ writes through the keeper
Nr1in ratiob1 ratio1 vss vss nmos_rvt l=20n nfin=1 $ keeper loop
Nr1ip ratiob1 ratio1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper loop
Nr1kn ratio1 ratiob1 vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nr1kp ratio1 ratiob1 vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nr2a ratio2 pulse pbuf2 vss nmos_rvt l=20n nfin=2 $ writes through the keeper
Nr2b ratio2 pulseb pbuf2 vdd pmos_rvt l=20n nfin=2 $ writes through the keeper
Nr2in ratiob2 ratio2 vss vss nmos_rvt l=20n nfin=1 $ keeper loop
Nr2ip ratiob2 ratio2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper loop
Nr2kn ratio2 ratiob2 vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nr2kp ratio2 ratiob2 vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nr3a ratio3 pulse pbuf3 vss nmos_rvt l=20n nfin=2 $ writes through the keeper
Nr3b ratio3 pulseb pbuf3 vdd pmos_rvt l=20n nfin=2 $ writes through the keeper
Nr3in ratiob3 ratio3 vss vss nmos_rvt l=20n nfin=1 $ keeper loop
Nr3ip ratiob3 ratio3 vdd vdd pmos_rvt l=20n nfin=1 $ keeper loop
Nr3kn ratio3 ratiob3 vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nr3kp ratio3 ratiob3 vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nr4a ratio4 pulse pbuf4 vss nmos_rvt l=20n nfin=2 $ writes through the keeper
Nr4b ratio4 pulseb pbuf4 vdd pmos_rvt l=20n nfin=2 $ writes through the keeper
Nr4in ratiob4 ratio4 vss vss nmos_rvt l=20n nfin=1 $ keeper loop
Nr4ip ratiob4 ratio4 vdd vdd pmos_rvt l=20n nfin=1 $ keeper loop
Nr4kn ratio4 ratiob4 vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nr4kp ratio4 ratiob4 vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper

* divide-by-2/3 cells, out = nor(out, mod and ratio), mod = out and next mod
* Weak keepers hold the flop outputs through the long clock-low phases of the
* slow cells and let the chain come up from a supply ramp.
* In each pull-down stack the ratio bit's device sits next to the dynamic node, so
* a stack whose bit is 0 has no charged middle node to share onto it while the clock
* is high, when a floating-low node that rises can toggle a slow cell twice.

* first cell, on ckvco
Nc0a c0x1 c0out vss vss nmos_rvt l=20n nfin=2 $ next state
Nc0b c0x1 ratio0 c0d1 vss nmos_rvt l=20n nfin=2 $ swallow
Nc0c c0d1 c0mod vss vss nmos_rvt l=20n nfin=2 $ swallow
Nc0d c0u2 c0out vdd vdd pmos_rvt l=20n nfin=3 $ series pullup
Nc0e c0u1 c0mod c0u2 vdd pmos_rvt l=20n nfin=3 $ series pullup
Nc0f c0u1 ratio0 c0u2 vdd pmos_rvt l=20n nfin=3 $ series pullup
Nc0i c0x1 ckvco c0u1 vdd pmos_rvt l=20n nfin=3 $ series pullup
Nc0sp c0sy ckvco vdd vdd pmos_rvt l=20n nfin=2 $ precharge
Nc0se c0sy c0x1 c0sm vss nmos_rvt l=20n nfin=2 $ evaluate
Nc0sc c0sm ckvco vss vss nmos_rvt l=20n nfin=2 $ evaluate
Nc0su c0out c0sy vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock
Nc0sk c0out ckvco c0so vss nmos_rvt l=20n nfin=2 $ drives the next clock
Nc0sd c0so c0sy vss vss nmos_rvt l=20n nfin=2 $ drives the next clock
Nc0jn c0outb c0out vss vss nmos_rvt l=20n nfin=2 $ local inverse
Nc0jp c0outb c0out vdd vdd pmos_rvt l=20n nfin=2 $ local inverse
Nc0kn c0out c0outb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nc0kp c0out c0outb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nc0l c0x2 c0outb vss vss nmos_rvt l=20n nfin=2 $ modulus
Nc0m c0x2 c1modb vss vss nmos_rvt l=20n nfin=2 $ modulus
Nc0n c0d2 c0outb vdd vdd pmos_rvt l=20n nfin=3 $ series pullup
Nc0o c0u4 c1modb c0d2 vdd pmos_rvt l=20n nfin=3 $ series pullup
Nc0q c0x2 ckvco c0u4 vdd pmos_rvt l=20n nfin=3 $ series pullup
Nc0tp c0ty ckvco vdd vdd pmos_rvt l=20n nfin=2 $ precharge
Nc0te c0ty c0x2 c0tm vss nmos_rvt l=20n nfin=2 $ evaluate
Nc0tc c0tm ckvco vss vss nmos_rvt l=20n nfin=2 $ evaluate
Nc0tu c0mod c0ty vdd vdd pmos_rvt l=20n nfin=2 $ modulus output
Nc0tk c0mod ckvco c0to vss nmos_rvt l=20n nfin=2 $ modulus output
Nc0td c0to c0ty vss vss nmos_rvt l=20n nfin=2 $ modulus output
Nc0rn c0modb c0mod vss vss nmos_rvt l=20n nfin=2 $ local inverse
Nc0rp c0modb c0mod vdd vdd pmos_rvt l=20n nfin=2 $ local inverse
Nc0wn c0mod c0modb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nc0wp c0mod c0modb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nc0vn ck1 c0outb vss vss nmos_rvt l=20n nfin=2 $ drives the next clock
Nc0vp ck1 c0outb vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock
Nckmodn ckmod c0modb vss vss nmos_rvt l=20n nfin=3 $ drives the retimer
Nckmodp ckmod c0modb vdd vdd pmos_rvt l=20n nfin=3 $ drives the retimer

* second cell
Nc1a c1x1 c1out vss vss nmos_rvt l=20n nfin=2 $ next state
Nc1b c1x1 ratio1 c1d1 vss nmos_rvt l=20n nfin=2 $ swallow
Nc1c c1d1 c1mod vss vss nmos_rvt l=20n nfin=2 $ swallow
Nc1d c1u2 c1out vdd vdd pmos_rvt l=20n nfin=2 $ series pullup
Nc1e c1u1 c1mod c1u2 vdd pmos_rvt l=20n nfin=2 $ series pullup
Nc1f c1u1 ratio1 c1u2 vdd pmos_rvt l=20n nfin=2 $ series pullup
Nc1i c1x1 ck1 c1u1 vdd pmos_rvt l=20n nfin=2 $ series pullup
Nc1sp c1sy ck1 vdd vdd pmos_rvt l=20n nfin=2 $ precharge
Nc1se c1sy c1x1 c1sm vss nmos_rvt l=20n nfin=2 $ evaluate
Nc1sc c1sm ck1 vss vss nmos_rvt l=20n nfin=2 $ evaluate
Nc1su c1out c1sy vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock
Nc1sk c1out ck1 c1so vss nmos_rvt l=20n nfin=2 $ drives the next clock
Nc1sd c1so c1sy vss vss nmos_rvt l=20n nfin=2 $ drives the next clock
Nc1jn c1outb c1out vss vss nmos_rvt l=20n nfin=1 $ local inverse
Nc1jp c1outb c1out vdd vdd pmos_rvt l=20n nfin=1 $ local inverse
Nc1kn c1out c1outb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nc1kp c1out c1outb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nc1l c1x2 c1outb vss vss nmos_rvt l=20n nfin=2 $ modulus
Nc1m c1x2 c2modb vss vss nmos_rvt l=20n nfin=2 $ modulus
Nc1n c1d2 c1outb vdd vdd pmos_rvt l=20n nfin=2 $ series pullup
Nc1o c1u4 c2modb c1d2 vdd pmos_rvt l=20n nfin=2 $ series pullup
Nc1q c1x2 ck1 c1u4 vdd pmos_rvt l=20n nfin=2 $ series pullup
Nc1tp c1ty ck1 vdd vdd pmos_rvt l=20n nfin=2 $ precharge
Nc1te c1ty c1x2 c1tm vss nmos_rvt l=20n nfin=2 $ evaluate
Nc1tc c1tm ck1 vss vss nmos_rvt l=20n nfin=2 $ evaluate
Nc1tu c1mod c1ty vdd vdd pmos_rvt l=20n nfin=2 $ modulus output
Nc1tk c1mod ck1 c1to vss nmos_rvt l=20n nfin=2 $ modulus output
Nc1td c1to c1ty vss vss nmos_rvt l=20n nfin=2 $ modulus output
Nc1rn c1modb c1mod vss vss nmos_rvt l=20n nfin=1 $ local inverse
Nc1rp c1modb c1mod vdd vdd pmos_rvt l=20n nfin=1 $ local inverse
Nc1wn c1mod c1modb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nc1wp c1mod c1modb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nc1vn ck2 c1outb vss vss nmos_rvt l=20n nfin=1 $ drives the next clock
Nc1vp ck2 c1outb vdd vdd pmos_rvt l=20n nfin=1 $ drives the next clock

* third cell
Nc2a c2x1 c2out vss vss nmos_rvt l=20n nfin=1 $ next state
Nc2b c2x1 ratio2 c2d1 vss nmos_rvt l=20n nfin=1 $ swallow
Nc2c c2d1 c2mod vss vss nmos_rvt l=20n nfin=1 $ swallow
Nc2d c2u2 c2out vdd vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc2e c2u1 c2mod c2u2 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc2f c2u1 ratio2 c2u2 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc2i c2x1 ck2 c2u1 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc2sp c2sy ck2 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nc2se c2sy c2x1 c2sm vss nmos_rvt l=20n nfin=1 $ evaluate
Nc2sc c2sm ck2 vss vss nmos_rvt l=20n nfin=1 $ evaluate
Nc2su c2out c2sy vdd vdd pmos_rvt l=20n nfin=1 $ drives the next clock
Nc2sk c2out ck2 c2so vss nmos_rvt l=20n nfin=1 $ drives the next clock
Nc2sd c2so c2sy vss vss nmos_rvt l=20n nfin=1 $ drives the next clock
Nc2jn c2outb c2out vss vss nmos_rvt l=20n nfin=1 $ local inverse
Nc2jp c2outb c2out vdd vdd pmos_rvt l=20n nfin=1 $ local inverse
Nc2kn c2out c2outb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nc2kp c2out c2outb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nc2l c2x2 c2outb vss vss nmos_rvt l=20n nfin=1 $ modulus
Nc2m c2x2 c3modb vss vss nmos_rvt l=20n nfin=1 $ modulus
Nc2n c2d2 c2outb vdd vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc2o c2u4 c3modb c2d2 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc2q c2x2 ck2 c2u4 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc2tp c2ty ck2 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nc2te c2ty c2x2 c2tm vss nmos_rvt l=20n nfin=1 $ evaluate
Nc2tc c2tm ck2 vss vss nmos_rvt l=20n nfin=1 $ evaluate
Nc2tu c2mod c2ty vdd vdd pmos_rvt l=20n nfin=1 $ modulus output
Nc2tk c2mod ck2 c2to vss nmos_rvt l=20n nfin=1 $ modulus output
Nc2td c2to c2ty vss vss nmos_rvt l=20n nfin=1 $ modulus output
Nc2rn c2modb c2mod vss vss nmos_rvt l=20n nfin=1 $ local inverse
Nc2rp c2modb c2mod vdd vdd pmos_rvt l=20n nfin=1 $ local inverse
Nc2wn c2mod c2modb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nc2wp c2mod c2modb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nc2vn ck3 c2outb vss vss nmos_rvt l=20n nfin=1 $ drives the next clock
Nc2vp ck3 c2outb vdd vdd pmos_rvt l=20n nfin=1 $ drives the next clock
Nrclkn rclk c2modb vss vss nmos_rvt l=20n nfin=2 $ five register clocks
Nrclkp rclk c2modb vdd vdd pmos_rvt l=20n nfin=2 $ five register clocks

* fourth cell
* Bypass holds out low and mod high, the state the cell has between its
* modulus edge and its swallow decision, so the cell leaves and enters
* the bypass on a well-defined edge and the first divide by 16 is whole.
Nc3a c3x1 c3out vss vss nmos_rvt l=20n nfin=1 $ next state
Nc3b c3x1 ratio3 c3d1 vss nmos_rvt l=20n nfin=1 $ swallow
Nc3c c3d1 c3mod vss vss nmos_rvt l=20n nfin=1 $ swallow
Nc3d c3u2 c3out vdd vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc3e c3u1 c3mod c3u2 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc3f c3u1 ratio3 c3u2 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc3g c3x1 ratiob4 vss vss nmos_rvt l=20n nfin=1 $ bypass holds out low
Nc3h c3u3 ratiob4 c3u1 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc3i c3x1 ck3 c3u3 vdd pmos_rvt l=20n nfin=1 $ series pullup
Nc3sp c3sy ck3 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nc3se c3sy c3x1 c3sm vss nmos_rvt l=20n nfin=1 $ evaluate
Nc3sc c3sm ck3 vss vss nmos_rvt l=20n nfin=1 $ evaluate
Nc3su c3out c3sy vdd vdd pmos_rvt l=20n nfin=1 $ output
Nc3sk c3out ck3 c3so vss nmos_rvt l=20n nfin=1 $ output
Nc3sd c3so c3sy vss vss nmos_rvt l=20n nfin=1 $ output
Nc3jn c3outb c3out vss vss nmos_rvt l=20n nfin=1 $ local inverse
Nc3jp c3outb c3out vdd vdd pmos_rvt l=20n nfin=1 $ local inverse
Nc3kn c3out c3outb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nc3kp c3out c3outb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nc3l c3x2 ratio4 c3d2 vss nmos_rvt l=20n nfin=1 $ modulus
Nc3m c3d2 c3outb vss vss nmos_rvt l=20n nfin=1 $ modulus
Nc3n c3u4 c3outb vdd vdd pmos_rvt l=20n nfin=1 $ modulus
Nc3o c3u4 ratio4 vdd vdd pmos_rvt l=20n nfin=1 $ bypass holds mod high
Nc3q c3x2 ck3 c3u4 vdd pmos_rvt l=20n nfin=1 $ modulus
Nc3tp c3ty ck3 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nc3te c3ty c3x2 c3tm vss nmos_rvt l=20n nfin=1 $ evaluate
Nc3tc c3tm ck3 vss vss nmos_rvt l=20n nfin=1 $ evaluate
Nc3tu c3mod c3ty vdd vdd pmos_rvt l=20n nfin=1 $ modulus output
Nc3tk c3mod ck3 c3to vss nmos_rvt l=20n nfin=1 $ modulus output
Nc3td c3to c3ty vss vss nmos_rvt l=20n nfin=1 $ modulus output
Nc3rn c3modb c3mod vss vss nmos_rvt l=20n nfin=1 $ local inverse
Nc3rp c3modb c3mod vdd vdd pmos_rvt l=20n nfin=1 $ local inverse
Nc3wn c3mod c3modb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nc3wp c3mod c3modb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper

* ckmod_last, set by the register pulse and cleared by ckmod
Nla lastb pulse vss vss nmos_rvt l=20n nfin=2 $ overpowers the keeper
Nlc last ckmod vss vss nmos_rvt l=20n nfin=2 $ overpowers the keeper
Nldn last lastb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nldp last lastb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nlen lastb last vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nlep lastb last vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nlfn ckmod_last lastb vss vss nmos_rvt l=20n nfin=2 $ drives the retimer
Nlfp ckmod_last lastb vdd vdd pmos_rvt l=20n nfin=2 $ drives the retimer

* wire loads
cw_pbuf0 pbuf0 vss {0.15f*wire}
cw_pbuf1 pbuf1 vss {0.15f*wire}
cw_pbuf2 pbuf2 vss {0.15f*wire}
cw_pbuf3 pbuf3 vss {0.15f*wire}
cw_pbuf4 pbuf4 vss {0.15f*wire}
cw_dl1 dl1 vss {0.15f*wire}
cw_dl2 dl2 vss {0.15f*wire}
cw_dl3 dl3 vss {0.15f*wire}
cw_pm pm vss {0.15f*wire}
cw_pulse pulse vss {0.15f*wire}
cw_ratiob0 ratiob0 vss {0.15f*wire}
cw_ratio0 ratio0 vss {0.15f*wire}
cw_ratiob1 ratiob1 vss {0.15f*wire}
cw_ratio1 ratio1 vss {0.15f*wire}
cw_ratiob2 ratiob2 vss {0.15f*wire}
cw_ratio2 ratio2 vss {0.15f*wire}
cw_ratiob3 ratiob3 vss {0.15f*wire}
cw_ratio3 ratio3 vss {0.15f*wire}
cw_ratiob4 ratiob4 vss {0.15f*wire}
cw_ratio4 ratio4 vss {0.15f*wire}
cw_c0x1 c0x1 vss {0.15f*wire}
cw_c0u1 c0u1 vss {0.15f*wire}
cw_c0u2 c0u2 vss {0.15f*wire}
cw_c0d1 c0d1 vss {0.15f*wire}
cw_c0sy c0sy vss {0.15f*wire}
cw_c0sm c0sm vss {0.15f*wire}
cw_c0so c0so vss {0.15f*wire}
cw_c0out c0out vss {0.15f*wire}
cw_c0outb c0outb vss {0.15f*wire}
cw_c0x2 c0x2 vss {0.15f*wire}
cw_c0u4 c0u4 vss {0.15f*wire}
cw_c0d2 c0d2 vss {0.15f*wire}
cw_c0ty c0ty vss {0.15f*wire}
cw_c0tm c0tm vss {0.15f*wire}
cw_c0to c0to vss {0.15f*wire}
cw_c0mod c0mod vss {0.15f*wire}
cw_c0modb c0modb vss {0.15f*wire}
cw_ck1 ck1 vss {0.15f*wire}
cw_c1x1 c1x1 vss {0.15f*wire}
cw_c1u1 c1u1 vss {0.15f*wire}
cw_c1u2 c1u2 vss {0.15f*wire}
cw_c1d1 c1d1 vss {0.15f*wire}
cw_c1sy c1sy vss {0.15f*wire}
cw_c1sm c1sm vss {0.15f*wire}
cw_c1so c1so vss {0.15f*wire}
cw_c1out c1out vss {0.15f*wire}
cw_c1outb c1outb vss {0.15f*wire}
cw_c1x2 c1x2 vss {0.15f*wire}
cw_c1u4 c1u4 vss {0.15f*wire}
cw_c1d2 c1d2 vss {0.15f*wire}
cw_c1ty c1ty vss {0.15f*wire}
cw_c1tm c1tm vss {0.15f*wire}
cw_c1to c1to vss {0.15f*wire}
cw_c1mod c1mod vss {0.15f*wire}
cw_c1modb c1modb vss {0.15f*wire}
cw_ck2 ck2 vss {0.15f*wire}
cw_c2x1 c2x1 vss {0.15f*wire}
cw_c2u1 c2u1 vss {0.15f*wire}
cw_c2u2 c2u2 vss {0.15f*wire}
cw_c2d1 c2d1 vss {0.15f*wire}
cw_c2sy c2sy vss {0.15f*wire}
cw_c2sm c2sm vss {0.15f*wire}
cw_c2so c2so vss {0.15f*wire}
cw_c2out c2out vss {0.15f*wire}
cw_c2outb c2outb vss {0.15f*wire}
cw_c2x2 c2x2 vss {0.15f*wire}
cw_c2u4 c2u4 vss {0.15f*wire}
cw_c2d2 c2d2 vss {0.15f*wire}
cw_c2ty c2ty vss {0.15f*wire}
cw_c2tm c2tm vss {0.15f*wire}
cw_c2to c2to vss {0.15f*wire}
cw_c2mod c2mod vss {0.15f*wire}
cw_c2modb c2modb vss {0.15f*wire}
cw_ck3 ck3 vss {0.15f*wire}
cw_rclk rclk vss {0.15f*wire}
cw_c3x1 c3x1 vss {0.15f*wire}
cw_c3u1 c3u1 vss {0.15f*wire}
cw_c3u2 c3u2 vss {0.15f*wire}
cw_c3d1 c3d1 vss {0.15f*wire}
cw_c3u3 c3u3 vss {0.15f*wire}
cw_c3sy c3sy vss {0.15f*wire}
cw_c3sm c3sm vss {0.15f*wire}
cw_c3so c3so vss {0.15f*wire}
cw_c3out c3out vss {0.15f*wire}
cw_c3outb c3outb vss {0.15f*wire}
cw_c3x2 c3x2 vss {0.15f*wire}
cw_c3u4 c3u4 vss {0.15f*wire}
cw_c3d2 c3d2 vss {0.15f*wire}
cw_c3ty c3ty vss {0.15f*wire}
cw_c3tm c3tm vss {0.15f*wire}
cw_c3to c3to vss {0.15f*wire}
cw_c3mod c3mod vss {0.15f*wire}
cw_c3modb c3modb vss {0.15f*wire}
cw_last last vss {0.15f*wire}
cw_lastb lastb vss {0.15f*wire}
.ends mmd
