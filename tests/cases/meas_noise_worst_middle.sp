ISAVO noise measurement test -- the worst code in the middle: rout 1 MOhm at code 512
* As meas_noise_known (S = 4kTR/(1 + (f/fc)^2), fc = 31.831 kHz, 27 C), with rout = 1 MOhm at code
* 512 (cout scaled to keep fc) and 100 kOhm at 0 and 1023: 10 dB more noise at 512 outweighs its
* flatter tank (7.3 dB), so the largest L_dac is code 512's.
* expect: vn450k_nv_c0 = 2.87273 +- 0.0015
* expect: ldac_dbc_c0 = -144.108 +- 0.01
* expect: vn1k_nv_c512 = 128.685 +- 0.06
* expect: vn450k_nv_c512 = 9.08436 +- 0.005
* expect: vn_int_uv_c512 = 28.2036 +- 0.03
* expect: ldac_dbc_c512 = -141.425 +- 0.01
* expect: ldac_dbc_c1023 = -156.056 +- 0.01
* expect: ldac_dbc = -141.425 +- 0.01
* expect: vn450k_nv = 9.08436 +- 0.005

.param code=0
.param rout={abs(code - 512) < 0.5 ? 1meg : 100k}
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
