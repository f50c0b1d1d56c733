# Reference: loop gain -9.3 dB with 16 units, against a -10 dB target

**What failed.** The bias_loop bench, which breaks the reference's loop at XMP2's gate,
read a largest loop gain of -9.45 dB at tt, -9.60 dB at slow and -9.31 dB at fast, all at
DC. The locked limit is -6 dB; the design target of -10 dB was missed.

**Cause.** A beta multiplier in weak inversion has a loop gain near 1 / (1 + ln K) at DC,
-11.5 dB for K = 16 in the ideal case. The cascode and the finite slope factor take
about 2 dB of that.

**Fix.** K = 32 (16 more XMN2 units) and XR lengthened from l=22u to l=26.8u a segment,
which brings PL's V_SG back to its old value (0.4825 V at tt against 0.4826 V). The bench
now reads -10.70 dB at tt, -10.88 dB at slow and -10.54 dB at fast (signoff sim
signoff/goolic.toml bias_loop). The larger ln K also puts 112 mV across XR instead of
90 mV, against the same residual threshold shifts.
