* ideal image-reject receiver: known-answer deck for benches/image.py

* ----------------------------------------------------------------------------
* ideal_image_reject.sp   multipliers, RC and CR paths, difference out
* ----------------------------------------------------------------------------

.param flo=1400e6
.param frf=1420e6  arf=1m
.param frf2=1460e6 arf2=0
.param frf3=1500e6 arf3=0
.param rfilter=1k  cfilter=7.560p

* RF tones, antiphase
VRFP1 rfp  rfp2 sin(0 {arf/2}   {frf})
VRFP2 rfp2 rfp3 sin(0 {arf2/2}  {frf2})
VRFP3 rfp3 0    sin(0 {arf3/2}  {frf3})
VRFN1 rfn  rfn2 sin(0 {-arf/2}  {frf})
VRFN2 rfn2 rfn3 sin(0 {-arf2/2} {frf2})
VRFN3 rfn3 0    sin(0 {-arf3/2} {frf3})

* mixers
BI mi 0 V = (v(rfp) - v(rfn)) * cos(2 * pi * {flo} * time)
BQ mq 0 V = (v(rfp) - v(rfn)) * sin(2 * pi * {flo} * time)

* I low-pass and Q high-pass, same R and C
* Ideal parts stand here because the deck tests the measurement, not the mixer.
RI mi  ifp {rfilter}
CI ifp 0   {cfilter}
CQ mq  ifn {cfilter}
RQ ifn 0   {rfilter}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* runs: wanted, image, image read at a 25 MHz IF, three wanted tones
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 200n 0 10p
wrdata image_wanted.txt v(rfp) v(rfn) v(ifp) v(ifn)

alterparam frf=1380e6
reset
tran 10p 200n 0 10p
wrdata image_image.txt v(rfp) v(rfn) v(ifp) v(ifn)

alterparam frf=1375e6
reset
tran 10p 200n 0 10p
wrdata image_misread.txt v(rfp) v(rfn) v(ifp) v(ifn)

alterparam frf=1420e6
alterparam arf2=1m
alterparam arf3=1m
reset
tran 10p 200n 0 10p
wrdata image_three.txt v(rfp) v(rfn) v(ifp) v(ifn)

let filter_rc = @ri[resistance] * @ci[capacitance]
print filter_rc
.endc

.end
