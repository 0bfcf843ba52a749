* vprop noise: bias and idle proportional pump as in the loop

* supplies
* the ac value only names the input of .noise
vsupply vdd 0 dc {vdd} ac 1
ven en 0 {vdd}

* blocks
xbias vdd 0 en ibn ibp vpm vpm_lo vpm_hi vmid bias
xpprop vdd 0 0 0 en 0 0 0 en ibn ibp 0 vpm vprop 0 0 0 pump_prop

* wire load
cw_ibn ibn 0 {cwire}
cw_ibp ibp 0 {cwire}
cw_vpm vpm 0 {cwire}
cw_vpm_lo vpm_lo 0 {cwire}
cw_vpm_hi vpm_hi 0 {cwire}
cw_vmid vmid 0 {cwire}
cw_vprop vprop 0 {cwire}

* the default solver, because KLU breaks .noise
.control
set num_threads=1
noise v(vprop) vsupply lin 3 0.5meg 1.5meg
setplot noise1
let vprop_nv_1mhz = onoise_spectrum[1] * 1e9
print vprop_nv_1mhz
.endc
.end
