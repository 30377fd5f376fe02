* setuphold: the input flops and the cycle flop, one data edge swept across the clock edge
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The first clock edge stores the old level; every input then moves by delta against the
* second edge, rising when rise = 1 and falling when rise = 0.
.param delta=0
.param rise=1
.param t0=0.5n
.param t1=3n

Vvdd vdd 0 {vdd}

* clock and inputs through kit buffers, 100 ps edges
Vclks clks 0 pwl(0 0 {t0} 0 {t0+100p} {vdd} {t0+1n} {vdd} {t0+1n+100p} 0 {t1} 0 {t1+100p} {vdd})
Xbclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vdata datas 0 pwl(0 {(1-rise)*vdd} {t1+delta} {(1-rise)*vdd} {t1+delta+100p} {rise*vdd})
Xba0 datas 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xba1 datas 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xba2 datas 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Xba3 datas 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Xbwen datas 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xbcen datas 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2
Xbd0 datas 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbd1 datas 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbd2 datas 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbd3 datas 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbd4 datas 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xbd5 datas 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xbd6 datas 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xbd7 datas 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Xbd8 datas 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Xbd9 datas 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Xbd10 datas 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Xbd11 datas 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Xbd12 datas 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Xbd13 datas 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Xbd14 datas 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Xbd15 datas 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2

* SAE and WDONE stay low, so the cycle flop only follows CEN
XCTRL clk cen wenq hsel 0 0 clki pchbu pchbl pchbr wlen we rden isoub isolb vdd 0 ctrl
XFA0 a0 clki a0q vdd 0 inreg
XFA1 a1 clki a1q vdd 0 inreg
XFA2 a2 clki a2q vdd 0 inreg
XFA3 a3 clki hsel vdd 0 inreg
XFW wen clki wenq vdd 0 inreg
XFD0 d0 clki wd0 vdd 0 inreg
XFD1 d1 clki wd1 vdd 0 inreg
XFD2 d2 clki wd2 vdd 0 inreg
XFD3 d3 clki wd3 vdd 0 inreg
XFD4 d4 clki wd4 vdd 0 inreg
XFD5 d5 clki wd5 vdd 0 inreg
XFD6 d6 clki wd6 vdd 0 inreg
XFD7 d7 clki wd7 vdd 0 inreg
XFD8 d8 clki wd8 vdd 0 inreg
XFD9 d9 clki wd9 vdd 0 inreg
XFD10 d10 clki wd10 vdd 0 inreg
XFD11 d11 clki wd11 vdd 0 inreg
XFD12 d12 clki wd12 vdd 0 inreg
XFD13 d13 clki wd13 vdd 0 inreg
XFD14 d14 clki wd14 vdd 0 inreg
XFD15 d15 clki wd15 vdd 0 inreg

* next stages: the predecoder's gates on A, the write driver's decode on D, 30 um of met2 each
Ca0q a0q 0 8f
Ca1q a1q 0 8f
Ca2q a2q 0 8f
Chsel hsel 0 20f
Cwd0 wd0 0 6f
Cwd1 wd1 0 6f
Cwd2 wd2 0 6f
Cwd3 wd3 0 6f
Cwd4 wd4 0 6f
Cwd5 wd5 0 6f
Cwd6 wd6 0 6f
Cwd7 wd7 0 6f
Cwd8 wd8 0 6f
Cwd9 wd9 0 6f
Cwd10 wd10 0 6f
Cwd11 wd11 0 6f
Cwd12 wd12 0 6f
Cwd13 wd13 0 6f
Cwd14 wd14 0 6f
Cwd15 wd15 0 6f
Cwe we 0 60f
Cpchbu pchbu 0 60f
Cpchbl pchbl 0 60f
Cpchbr pchbr 0 15f
Cwlen wlen 0 40f
Crden rden 0 20f
Cisoub isoub 0 30f
Cisolb isolb 0 30f

.ic v(xctrl.s1)={vdd} v(xctrl.cyc)=0

.save v(clk) v(a0) v(a0q) v(a1q) v(a2q) v(hsel) v(wenq) v(xctrl.cyc) v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7) v(wd8) v(wd9) v(wd10) v(wd11) v(wd12) v(wd13) v(wd14) v(wd15)

.control
set wr_singlescale
set wr_vecnames
foreach rise 1 0
foreach dl -300p -275p -250p -225p -200p -175p -150p -125p -100p -75p -50p -25p 0p 25p 50p 75p 100p 125p 150p 175p 200p 225p 250p 275p 300p 325p 350p 375p 400p 425p 450p 475p 500p 525p 550p 575p 600p 625p 650p 675p 700p
alterparam rise = $rise
alterparam delta = $dl
reset
tran 5p 5n
wrdata sh_{$rise}_{$dl}.txt v(clk) v(a0) v(a0q) v(a1q) v(a2q) v(hsel) v(wenq) v(xctrl.cyc) v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7) v(wd8) v(wd9) v(wd10) v(wd11) v(wd12) v(wd13) v(wd14) v(wd15)
end
end
.endc
.end
