wrdata layouts from a pulse with known edges
* run with ngspice -b from this folder, which receives the three text files
va a 0 pulse(0 0.7 100p 20p 20p 180p 400p)
vb b 0 pulse(0.7 0 150p 10p 30p 100p 400p)
.options method=trap
.control
set num_threads=1
tran 10p 1.2n 0 10p
wrdata wrdata_paired.txt v(a) v(b)
set wr_vecnames
wrdata wrdata_paired_names.txt v(a) v(b)
set wr_singlescale
wrdata wrdata_single.txt v(a) v(b)
.endc
.end
