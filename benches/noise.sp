romtau noise bench: input-referred noise of the line at 2 GHz, maximum delay code
.include benches/line_static.spice
.include spice/romtau_line.spice

* a bare rppd fed by a current source, to show that the resistor model makes noise
xrtest rtest 0 0 rppd w=1u l=10u b=0 m=1
itest 0 rtest dc 10u ac 1

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 3 1.9g 2.1g
setplot noise1
wrdata noise_line.txt inoise_spectrum

op
let rtest_ohm = v(rtest)/10u
echo "rtest_ohm" > noise_rtest.txt
echo "$&rtest_ohm" >> noise_rtest.txt
noise v(rtest) itest lin 3 1meg 3meg
setplot noise3
wrdata noise_rppd.txt onoise_spectrum
.endc
.end
