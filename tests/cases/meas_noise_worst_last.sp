ISAVO noise measurement test -- the worst code last: rout 4 MOhm at code 1023
* As meas_noise_known (S = 4kTR/(1 + (f/fc)^2), fc = 31.831 kHz, 27 C), with rout = 4 MOhm at code
* 1023 (cout scaled to keep fc) and 100 kOhm at 0 and 512: 16 dB more noise at 1023 outweighs its
* flattest tank (12 dB), so the largest L_dac is code 1023's.
* expect: ldac_dbc_c0 = -144.108 +- 0.01
* expect: ldac_dbc_c512 = -151.425 +- 0.01
* expect: vn10k_nv_c1023 = 245.659 +- 0.12
* expect: vn450k_nv_c1023 = 18.1687 +- 0.01
* expect: ldac_dbc_c1023 = -140.035 +- 0.01
* expect: ldac_dbc = -140.035 +- 0.01
* expect: vn450k_nv = 18.1687 +- 0.01

.param code=0
.param rout={code > 1000 ? 4meg : 100k}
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
