ISAVO noise measurement test -- a missing vector: the output node is vout2, not VOUT
* expect: no figures

.param code=0
.param rout=100k
.param cout={1/(6.283185307*rout*31.831k)}
vin vin0 0 dc {2*(0.1 + 0.7*code/1024)} ac 1
rout vin0 vout2 {rout}
cout vout2 0 {cout}

.control
set num_threads=1
set sqrnoise
foreach c 0 512 1023
  alterparam code=$c
  reset
  op
  set oplot = $curplot
  noise v(vout2) vin dec 20 1k 1meg
  set tplot = $curplot
  setplot previous
  set dplot = $curplot
  noise v(vout2) vin lin 1 450k 450k 1
  set pplot = $curplot
  .include ../../benches/meas/noise_code.meas
  destroy all
end
.endc
.include ../../benches/meas/noise.meas
.end
