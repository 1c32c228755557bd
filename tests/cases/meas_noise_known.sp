ISAVO noise measurement test -- known answer: a resistor's thermal noise into a capacitor, code 0 worst
* VOUT is an ideal source at 2 (0.1 + 0.7 code/1024) through rout = 100 kOhm into cout = 50 pF:
* S(f) = 4kTR/(1 + (f/fc)^2), fc = 1/(2 pi R C) = 31.831 kHz, at 27 C (ngspice's default; k =
* 1.38064852e-23). Integral 4kTR fc (atan(1 MHz/fc) - atan(1 kHz/fc)). Kv of the bench tank at
* 0.2, 0.9 and 1.59863 V; L_dac = 10 log10((Kv vn(450 kHz)/450 kHz)^2/2). Equal noise at every
* code: the largest L_dac is code 0's (the steepest tank).
* expect: vout_c0 = 0.2 +- 1e-6
* expect: vn1k_nv_c0 = 40.6936 +- 0.02
* expect: vn10k_nv_c0 = 38.842 +- 0.02
* expect: vn100k_nv_c0 = 12.3491 +- 0.006
* expect: vn450k_nv_c0 = 2.87273 +- 0.0015
* expect: vn_int_uv_c0 = 8.91876 +- 0.01
* expect: kv_khz_mv_c0 = 13.8052 +- 0.001
* expect: ldac_dbc_c0 = -144.108 +- 0.01
* expect: terms_c0 = 1 +- 0
* expect: vout_c512 = 0.9 +- 1e-6
* expect: vn450k_nv_c512 = 2.87273 +- 0.0015
* expect: kv_khz_mv_c512 = 5.94539 +- 0.001
* expect: ldac_dbc_c512 = -151.425 +- 0.01
* expect: vout_c1023 = 1.59863 +- 1e-5
* expect: vn450k_nv_c1023 = 2.87273 +- 0.0015
* expect: kv_khz_mv_c1023 = 3.48861 +- 0.001
* expect: ldac_dbc_c1023 = -156.056 +- 0.01
* expect: ldac_dbc = -144.108 +- 0.01
* expect: vn450k_nv = 2.87273 +- 0.0015

.param code=0
.param rout=100k
.param cout={1/(6.283185307*rout*31.831k)}
vin vin0 0 dc {2*(0.1 + 0.7*code/1024)} ac 1
rout vin0 VOUT {rout}
cout VOUT 0 {cout}

.control
set num_threads=1
set sqrnoise
foreach c 0 512 1023
  alterparam code=$c
  reset
  op
  set oplot = $curplot
  noise v(VOUT) vin dec 20 1k 1meg
  set tplot = $curplot
  setplot previous
  set dplot = $curplot
  noise v(VOUT) vin lin 1 450k 450k 1
  set pplot = $curplot
  .include ../../benches/meas/noise_code.meas
  destroy all
end
.endc
.include ../../benches/meas/noise.meas
.end
