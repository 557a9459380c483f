* jiatrimpa bias: driver current in both settings at -40, 27 and 85 C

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
b0 s0 0 v = v(vdd18) * ({floor(code/1)-2*floor(code/2)})
b1 s1 0 v = v(vdd18) * ({floor(code/2)-2*floor(code/4)})
b2 s2 0 v = v(vdd18) * ({floor(code/4)-2*floor(code/8)})
b3 s3 0 v = v(vdd18) * ({floor(code/8)-2*floor(code/16)})
b4 s4 0 v = v(vdd18) * ({floor(code/16)-2*floor(code/32)})
r0 s0 t0 1k
r1 s1 t1 1k
r2 s2 t2 1k
r3 s3 t3 1k
r4 s4 t4 1k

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
