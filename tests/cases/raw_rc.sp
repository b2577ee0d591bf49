kerf raw reader rc low-pass
* --------------------------------------------------------------------------
* raw_rc.sp  rc low-pass runs for the raw reader
* --------------------------------------------------------------------------

* stimulus and network
vin in 0 pwl(0 0 1n 0 2n 1.8 6n 1.8 7n 0) ac 1
rseries in out 1k
cload out 0 1p

.control
tran 10p 10n
write rc.raw v(in) v(out)

ac dec 10 1k 10g
write rc_ac.raw v(in) v(out)

* both plots in one file
write rc_both.raw tran1.allv ac1.allv

* the reader refuses ascii, so leave this last
set filetype=ascii
write rc_ascii.raw v(in) v(out)
.endc

.end
