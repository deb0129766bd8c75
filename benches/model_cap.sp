Firkick model, pump capacitor

.option method=gear reltol=1e-4 chgtol=1e-15

* one pump capacitor, top plate ramped from 0 to 1 V in 1 us
Vramp top 0 PWL(0 0 1u 1)
xcap top 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
save v(top) i(Vramp)
tran 10n 1u 0 10n
wrdata model_cap.txt v(top) i(Vramp)
.endc
.end
