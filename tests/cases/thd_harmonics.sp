thd harmonics: a 0.7 V tone at 1 kHz with known harmonics h2 to h10 and h17, from a behavioural source into 16 ohm

* h2 -60 dB, h3 -66.0, h4 -74.0, h5 -70.5, h6 -76.9, h7 -68.0, h8 -80.0, h9 -75.3, h10 -67.4, h17 -73.4
b1 out 0 v = 0.004 + 0.7*sin(2*pi*1k*time)
+ + 7e-4*sin(2*pi*2k*time + 0.4) + 3.5e-4*sin(2*pi*3k*time + 1.1) + 1.4e-4*sin(2*pi*4k*time + 2.3)
+ + 2.1e-4*sin(2*pi*5k*time + 0.2) + 1e-4*sin(2*pi*6k*time + 1.7) + 2.8e-4*sin(2*pi*7k*time + 2.0)
+ + 7e-5*sin(2*pi*8k*time + 0.9) + 1.2e-4*sin(2*pi*9k*time + 2.6) + 3e-4*sin(2*pi*10k*time + 0.5)
+ + 1.5e-4*sin(2*pi*17k*time + 1.3)
rload out 0 16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nfreqs=21

echo "sink source float" > rest.txt
echo "4e-3 6e-3 25e-6" >> rest.txt

tran 0.25u 1.5m 0.5m 0.25u
linearize
let sink = 0 * time + 4e-3
let source = 0 * time + 6e-3
let float = 0 * time + 25e-6
wrdata thd.txt v(out) sink source float

* On the tran plot itself fourier stops with a wavelength longer than the time span, so it runs here.
fourier 1k v(out)
.endc

.end
