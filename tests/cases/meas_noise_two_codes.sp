ISAVO noise measurement test -- two codes measured, not three
* expect: no figures

.param code=0
.param rout=100k
.param cout={1/(6.283185307*rout*31.831k)}
vin vin0 0 dc {2*(0.1 + 0.7*code/1024)} ac 1
rout vin0 VOUT {rout}
cout VOUT 0 {cout}

.control
set num_threads=1
set sqrnoise
foreach c 0 1023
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
