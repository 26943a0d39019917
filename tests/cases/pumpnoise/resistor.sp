* 10 kOhm resistors at 25 C: noise current into a held node, noise voltage across an open one
.temp 25
Vhold held 0 dc 0.3 ac 1
Rcurrent held 0 10k
Hsense sense 0 Vhold 1
Iopen 0 open dc 0 ac 1
Rvoltage open 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(sense) Vhold dec 20 10k 100meg
setplot noise1
wrdata resistor_current.txt onoise_spectrum
noise v(open) Iopen dec 20 10k 100meg
setplot noise3
wrdata resistor_voltage.txt onoise_spectrum
.endc
.end
