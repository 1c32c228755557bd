ISAVO wakeup measurement test -- VOUT rings 10 mV at 1 MHz to the end of the code-1023 segment
* expect: no figures

vbase base 0 pwl(0 0 3u 0 5u 1.5986 12.052u 1.5986 12.5u 0.2 22.1u 0.2)
bvout VOUT 0 v = v(base) + 10m*sin(2*pi*1meg*time)*u(time - 5u)*u(12.052u - time)
vready ready 0 pwl(0 0 6u 0 6.001u 1.8)

.control
set num_threads=1
tran 2n 22.1u 0 10n
.endc
.include ../../benches/meas/wakeup.meas
.end
