* Input low-pass of 30 kOhm into 13 pF, whose charge passes 15 kOhm, so that ni
* carries 0.8 of the 13 pF at the 408 kHz pole of the two
.subckt adfbamp_lpf vss inp ni
r1 inp ni 30k
cm ni nc 13p
rc nc vss 15k
.ends adfbamp_lpf
