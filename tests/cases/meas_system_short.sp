ISAVO system measurement test -- the run ends at 150 us, before H's last readings
* The clean run cut short.
* expect: no figures

* sources named as the bench's: VDDA and VREFH carry the currents, VOUT and READY the voltages
vdda vdda 0 3.3
iload vdda 0 pwl(0u 3e-07 8.4u 3e-07 8.5u 0.0002 98.2u 0.0002 98.3u 2e-07 99u 2e-07
+ 99.001u 2e-07 118.052u 2e-07 118.1u 0.0002 119.6u 0.0002 120u 2e-07 124.1u 2e-07
+ 124.2u 0.0002 134.2u 0.0002 134.3u 2e-07 140.1u 2e-07 140.2u 0.0002 142u 0.0002
+ 142.1u 2e-07 144.1u 2e-07 144.2u 0.0002 154.1u 0.0002)
vrefh refh 0 0.8
ilad refh 0 pwl(0u 2e-08 6u 2e-08 6.1u 1e-05 154.1u 1e-05)
vvout VOUT 0 pwl(0u 0 6u 0 6.001u 0 9u 0 11u 1.5986 18.052u 1.5986
+ 18.5u 0.2 28.052u 0.2 28.552u 0.2013672 33.052u 0.2013672 33.552u 0.2874979 38.052u 0.2874979
+ 38.552u 0.3736287 43.052u 0.3736287 43.552u 0.3749959 48.052u 0.3749959 48.552u 0.5486246 53.052u 0.5486246
+ 53.552u 0.5499918 58.052u 0.5499918 58.552u 0.6662 63.052u 0.6662 63.552u 0.8986164 68.052u 0.8986164
+ 68.552u 0.8999836 73.052u 0.8999836 73.552u 1.1324 78.052u 1.1324 78.552u 1.248608 83.052u 1.248608
+ 83.552u 1.423604 88.052u 1.423604 88.552u 1.512469 93.052u 1.512469 93.552u 1.597233 98.052u 1.597233
+ 98.6u 0 126u 0 128u 1.020293 134.052u 1.020293 134.5u 0 146.5u 0
+ 149u 1.43044 154.1u 1.43044)
vready ready 0 pwl(0u 0 12.352u 0 12.353u 1.8 98.352u 1.8 98.353u 0 128.352u 0
+ 128.353u 1.8 134.352u 1.8 134.353u 0 150u 0 150.001u 1.8 154.1u 1.8)

.control
set num_threads=1
tran 2n 150u 0 10n uic
.endc
.include ../../benches/meas/system.meas
.end
