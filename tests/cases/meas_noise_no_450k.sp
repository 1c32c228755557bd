ISAVO noise measurement test -- no 450 kHz run: the sweep's plot stands in for it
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
foreach c 0 512 1023
  alterparam code=$c
  reset
  op
  set oplot = $curplot
  noise v(VOUT) vin dec 20 1k 1meg
  set tplot = $curplot
  setplot previous
  set dplot = $curplot
  set pplot = $dplot
  .include ../../benches/meas/noise_code.meas
  destroy all
end
.endc
.include ../../benches/meas/noise.meas
.end
