* jiatrimpa bias: driver current in both settings at -40, 27 and 85 C

.include benches/trim_drive.spice

* supplies, ramped at power-up
* The driver has its own source, so its current is read apart from the
* reference's.
vref18 vdd18 0 pwl(0 0 1u {vdd18})
vdrv18 vdd18_driver 0 pwl(0 0 1u {vdd18})

* enable, setting and trim code from 1.8 V register outputs
* en and the code follow the rail. low is set at 4 us, well after the start.
.param code=16
ben en 0 v = v(vdd18)
vstep step 0 pwl(0 0 4u 0 4.001u 1)
blow low 0 v = v(vdd18) * v(step)
xtrim vdd18 0 t0 t1 t2 t3 t4 jtp_trim_drive code={code}

* reference and driver
xref vdd18 0 en low t0 t1 t2 t3 t4 pbias pcas ibias jtp_ref
xdrv vdd18_driver 0 rfin gate ibias low jtp_drv

* source and the output gate's feed
rsource rfin 0 50
rgate gate 0 900

.option method=gear

.control
set num_threads=1
set wr_vecnames
save i(vdrv18) i(vref18)
echo setting temperature start stop trace > bias_windows.txt

foreach t -40 27 85
  option temp = $t
  tran 10n 6u 0 10n
  let idrv_ma = -i(vdrv18) * 1e3
  let iref_ua = -i(vref18) * 1e6
  wrdata bias_{$t}.txt idrv_ma iref_ua
  echo window high $t 3e-6 4e-6 bias_{$t}.txt >> bias_windows.txt
  echo window low $t 5e-6 6e-6 bias_{$t}.txt >> bias_windows.txt
end
.endc
.end
