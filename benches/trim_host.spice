* host side of the trim register, for benches only

* one word, shifted MSB first and latched
* Levels are 0 and 1 V against vss, and the host scales them to its rail.
* A frame takes 8 periods. Its latch edge, the bench's timing reference for a
* new word, rises at start + 7.5 periods.
.subckt jtp_trim_frame vss sclk sdi sle params: start=1 word=0 period=100n
.param edge=100p
.param b6={floor(word/64) - 2*floor(word/128)}
.param b5={floor(word/32) - 2*floor(word/64)}
.param b4={floor(word/16) - 2*floor(word/32)}
.param b3={floor(word/8) - 2*floor(word/16)}
.param b2={floor(word/4) - 2*floor(word/8)}
.param b1={floor(word/2) - 2*floor(word/4)}
.param b0={word - 2*floor(word/2)}

* seven shift edges and the latch edge
vsclk sclk vss pulse(0 1 {start + period/2} {edge} {edge} {period/2 - edge} {period} 8)

* data changes on falling sclk
vsdi sdi vss pwl({start} 0 {start + edge} {b6}
+ {start + period} {b6} {start + period + edge} {b5}
+ {start + 2*period} {b5} {start + 2*period + edge} {b4}
+ {start + 3*period} {b4} {start + 3*period + edge} {b3}
+ {start + 4*period} {b3} {start + 4*period + edge} {b2}
+ {start + 5*period} {b2} {start + 5*period + edge} {b1}
+ {start + 6*period} {b1} {start + 6*period + edge} {b0}
+ {start + 7*period} {b0} {start + 7*period + edge} 0)

vsle sle vss pwl({start + 7*period} 0 {start + 7*period + edge} 1
+ {start + 8*period} 1 {start + 8*period + edge} 0)
.ends jtp_trim_frame

.subckt jtp_trim_host vdd18 vss sclk sdi sle rst_n
+ params: code=16 load_code=-1 t_load=2u t_enable=4u t_low=1 t_high=1 t_disable=1 period=100n

* words {en, low, trim[4:0]}
* The first word may hold another code with en low, so that a bench sees the
* register change before the enabling word arrives. A start time of 1 s keeps
* a frame out of the run, and frames must start at least 8 periods apart.
xload vss sclk_load sdi_load sle_load jtp_trim_frame
+ start={t_load} word={load_code < 0 ? code : load_code} period={period}
xenable vss sclk_enable sdi_enable sle_enable jtp_trim_frame
+ start={t_enable} word={64 + code} period={period}
xlow vss sclk_low sdi_low sle_low jtp_trim_frame
+ start={t_low} word={96 + code} period={period}
xhigh vss sclk_high sdi_high sle_high jtp_trim_frame
+ start={t_high} word={64 + code} period={period}
xdisable vss sclk_disable sdi_disable sle_disable jtp_trim_frame
+ start={t_disable} word={code} period={period}

* reset release
vrst rst_u vss pwl(0 0 500n 0 500.1n 1)

* drivers on the vdd18 rail
bsclk sclk_s vss v = v(vdd18, vss) * (v(sclk_load, vss) + v(sclk_enable, vss)
+ + v(sclk_low, vss) + v(sclk_high, vss) + v(sclk_disable, vss))
bsdi sdi_s vss v = v(vdd18, vss) * (v(sdi_load, vss) + v(sdi_enable, vss)
+ + v(sdi_low, vss) + v(sdi_high, vss) + v(sdi_disable, vss))
bsle sle_s vss v = v(vdd18, vss) * (v(sle_load, vss) + v(sle_enable, vss)
+ + v(sle_low, vss) + v(sle_high, vss) + v(sle_disable, vss))
brst rst_n_s vss v = v(vdd18, vss) * v(rst_u, vss)

rsclk sclk_s sclk 1k
rsdi sdi_s sdi 1k
rsle sle_s sle 1k
rrst rst_n_s rst_n 1k
.ends jtp_trim_host
