.subckt pfd ckref_in ckfb en up upb dn dnb ckref vdd vss

* reference buffer
xinref1 ckref_in ckrefn vdd vss inverter nfn=3 nfp=3
xinref2 ckrefn ckref vdd vss inverter nfn=8 nfp=8
* the latch loads ckref with two gates and ckfb has none, so a dummy gate evens the clock loads
xfbload ckfb fbload vdd vss inverter nfn=1 nfp=1

* flops
xffup ckref rst yup qup vdd vss pfd_flop
xffdn ckfb rst ydn qdn vdd vss pfd_flop

* outputs
* the up switches want up and upb high together while they swap, and the down switches want dn and
* dnb low together, so that a source is never left open. the wide y pulse therefore drives up and
* dnb, and the q pulse, which starts later and ends earlier, drives upb and dn. dnb and dn take an
* extra stage for their polarity, sized so that dnb keeps in step with up
xoutup yup up vdd vss inverter nfn=4 nfp=4
xoutupb qup upb vdd vss inverter nfn=4 nfp=4
xpredn ydn ydnb vdd vss inverter nfn=2 nfp=2
xoutdnb ydnb dnb vdd vss inverter nfn=6 nfp=6
xpredn2 qdn qdnb vdd vss inverter nfn=2 nfp=2
xoutdn qdnb dn vdd vss inverter nfn=6 nfp=6

* reset once both q pulses are up, so that each reaches the rail first
xboth qup qdn bothn vdd vss nand2 nfn=2 nfp=2
xdelay1 bothn delay1 vdd vss inverter nfn=1 nfp=1
xdelay2 delay1 delay2 vdd vss inverter nfn=1 nfp=1
xrst delay2 enl rst vdd vss nand2 nfn=4 nfp=4

* enable
* en is taken only while ckref is low, so the reset lets go between comparisons and the first pair
* of rising edges after en rises is compared whole
xbufen en eni vdd vss buffer
xlatch eni ckref ckrefn enl vdd vss pfd_latch

cw_ckrefn ckrefn vss {0.15f*wire}
cw_fbload fbload vss {0.15f*wire}
cw_rst rst vss {0.15f*wire}
cw_yup yup vss {0.15f*wire}
cw_qup qup vss {0.15f*wire}
cw_ydn ydn vss {0.15f*wire}
cw_ydnb ydnb vss {0.15f*wire}
cw_qdnb qdnb vss {0.15f*wire}
cw_qdn qdn vss {0.15f*wire}
cw_bothn bothn vss {0.15f*wire}
cw_delay1 delay1 vss {0.15f*wire}
cw_delay2 delay2 vss {0.15f*wire}
cw_eni eni vss {0.15f*wire}
cw_enl enl vss {0.15f*wire}
.ends pfd
