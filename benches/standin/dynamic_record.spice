* dynamic record of 64 samples, 5 cycles of a sine at 200 MS/s: written by benches/standin/standin.py. Do not edit.

* Sample n sits on D[7:0] from 0.3 ns after the rising edge of CLK at (n - 1/2) periods,
* and the cells take it at the falling edge at n periods. Sample 0 is the operating point.
.csparam samples=64

* CODE
vcode CODE 0 pwl(
+ 0 128 2.80n 128 2.85n 188 7.80n 188 7.85n 234 12.80n 234 12.85n 254 17.80n 254 17.85n 245
+ 22.80n 245 22.85n 208 27.80n 208 27.85n 152 32.80n 152 32.85n 90 37.80n 90 37.85n 37 42.80n 37
+ 42.85n 5 47.80n 5 47.85n 2 52.80n 2 52.85n 29 57.80n 29 57.85n 79 62.80n 79 62.85n 140 67.80n 140
+ 67.85n 198 72.80n 198 72.85n 240 77.80n 240 77.85n 255 82.80n 255 82.85n 240 87.80n 240 87.85n 198
+ 92.80n 198 92.85n 140 97.80n 140 97.85n 79 102.80n 79 102.85n 29 107.80n 29 107.85n 2 112.80n 2
+ 112.85n 5 117.80n 5 117.85n 37 122.80n 37 122.85n 90 127.80n 90 127.85n 152 132.80n 152
+ 132.85n 208 137.80n 208 137.85n 245 142.80n 245 142.85n 254 147.80n 254 147.85n 234 152.80n 234
+ 152.85n 188 157.80n 188 157.85n 128 162.80n 128 162.85n 67 167.80n 67 167.85n 21 172.80n 21
+ 172.85n 1 177.80n 1 177.85n 10 182.80n 10 182.85n 47 187.80n 47 187.85n 103 192.80n 103
+ 192.85n 165 197.80n 165 197.85n 218 202.80n 218 202.85n 250 207.80n 250 207.85n 253 212.80n 253
+ 212.85n 226 217.80n 226 217.85n 176 222.80n 176 222.85n 115 227.80n 115 227.85n 57 232.80n 57
+ 232.85n 15 237.80n 15 237.85n 0 242.80n 0 242.85n 15 247.80n 15 247.85n 57 252.80n 57 252.85n 115
+ 257.80n 115 257.85n 176 262.80n 176 262.85n 226 267.80n 226 267.85n 253 272.80n 253 272.85n 250
+ 277.80n 250 277.85n 218 282.80n 218 282.85n 165 287.80n 165 287.85n 103 292.80n 103 292.85n 47
+ 297.80n 47 297.85n 10 302.80n 10 302.85n 1 307.80n 1 307.85n 21 312.80n 21 312.85n 67 )

* BITS
vbit7 D7 0 pwl(
+ 0 {vdd} 32.80n {vdd} 32.85n 0 62.80n 0 62.85n {vdd} 97.80n {vdd} 97.85n 0 127.80n 0 127.85n {vdd}
+ 162.80n {vdd} 162.85n 0 192.80n 0 192.85n {vdd} 222.80n {vdd} 222.85n 0 257.80n 0 257.85n {vdd}
+ 287.80n {vdd} 287.85n 0 )
vbit6 D6 0 pwl(
+ 0 0 7.80n 0 7.85n {vdd} 27.80n {vdd} 27.85n 0 32.80n 0 32.85n {vdd} 37.80n {vdd} 37.85n 0 57.80n 0
+ 57.85n {vdd} 62.80n {vdd} 62.85n 0 67.80n 0 67.85n {vdd} 92.80n {vdd} 92.85n 0 97.80n 0
+ 97.85n {vdd} 102.80n {vdd} 102.85n 0 122.80n 0 122.85n {vdd} 127.80n {vdd} 127.85n 0 132.80n 0
+ 132.85n {vdd} 152.80n {vdd} 152.85n 0 162.80n 0 162.85n {vdd} 167.80n {vdd} 167.85n 0 187.80n 0
+ 187.85n {vdd} 192.80n {vdd} 192.85n 0 197.80n 0 197.85n {vdd} 217.80n {vdd} 217.85n 0 222.80n 0
+ 222.85n {vdd} 227.80n {vdd} 227.85n 0 252.80n 0 252.85n {vdd} 257.80n {vdd} 257.85n 0 262.80n 0
+ 262.85n {vdd} 282.80n {vdd} 282.85n 0 287.80n 0 287.85n {vdd} 292.80n {vdd} 292.85n 0 312.80n 0
+ 312.85n {vdd} )
vbit5 D5 0 pwl(
+ 0 0 2.80n 0 2.85n {vdd} 22.80n {vdd} 22.85n 0 37.80n 0 37.85n {vdd} 42.80n {vdd} 42.85n 0 72.80n 0
+ 72.85n {vdd} 87.80n {vdd} 87.85n 0 117.80n 0 117.85n {vdd} 122.80n {vdd} 122.85n 0 137.80n 0
+ 137.85n {vdd} 157.80n {vdd} 157.85n 0 182.80n 0 182.85n {vdd} 197.80n {vdd} 197.85n 0 202.80n 0
+ 202.85n {vdd} 232.80n {vdd} 232.85n 0 247.80n 0 247.85n {vdd} 277.80n {vdd} 277.85n 0 282.80n 0
+ 282.85n {vdd} 297.80n {vdd} 297.85n 0 )
vbit4 D4 0 pwl(
+ 0 0 2.80n 0 2.85n {vdd} 7.80n {vdd} 7.85n 0 12.80n 0 12.85n {vdd} 37.80n {vdd} 37.85n 0 52.80n 0
+ 52.85n {vdd} 57.80n {vdd} 57.85n 0 72.80n 0 72.85n {vdd} 87.80n {vdd} 87.85n 0 102.80n 0
+ 102.85n {vdd} 107.80n {vdd} 107.85n 0 122.80n 0 122.85n {vdd} 147.80n {vdd} 147.85n 0 152.80n 0
+ 152.85n {vdd} 157.80n {vdd} 157.85n 0 167.80n 0 167.85n {vdd} 172.80n {vdd} 172.85n 0 197.80n 0
+ 197.85n {vdd} 212.80n {vdd} 212.85n 0 217.80n 0 217.85n {vdd} 232.80n {vdd} 232.85n 0 247.80n 0
+ 247.85n {vdd} 262.80n {vdd} 262.85n 0 267.80n 0 267.85n {vdd} 282.80n {vdd} 282.85n 0 307.80n 0
+ 307.85n {vdd} 312.80n {vdd} 312.85n 0 )
vbit3 D3 0 pwl(
+ 0 0 2.80n 0 2.85n {vdd} 17.80n {vdd} 17.85n 0 27.80n 0 27.85n {vdd} 37.80n {vdd} 37.85n 0 52.80n 0
+ 52.85n {vdd} 67.80n {vdd} 67.85n 0 77.80n 0 77.85n {vdd} 82.80n {vdd} 82.85n 0 92.80n 0
+ 92.85n {vdd} 107.80n {vdd} 107.85n 0 122.80n 0 122.85n {vdd} 132.80n {vdd} 132.85n 0 142.80n 0
+ 142.85n {vdd} 157.80n {vdd} 157.85n 0 177.80n 0 177.85n {vdd} 187.80n {vdd} 187.85n 0 197.80n 0
+ 197.85n {vdd} 212.80n {vdd} 212.85n 0 227.80n 0 227.85n {vdd} 237.80n {vdd} 237.85n 0 242.80n 0
+ 242.85n {vdd} 252.80n {vdd} 252.85n 0 267.80n 0 267.85n {vdd} 282.80n {vdd} 282.85n 0 292.80n 0
+ 292.85n {vdd} 302.80n {vdd} 302.85n 0 )
vbit2 D2 0 pwl(
+ 0 0 2.80n 0 2.85n {vdd} 7.80n {vdd} 7.85n 0 12.80n 0 12.85n {vdd} 22.80n {vdd} 22.85n 0 37.80n 0
+ 37.85n {vdd} 47.80n {vdd} 47.85n 0 52.80n 0 52.85n {vdd} 72.80n {vdd} 72.85n 0 77.80n 0
+ 77.85n {vdd} 82.80n {vdd} 82.85n 0 87.80n 0 87.85n {vdd} 107.80n {vdd} 107.85n 0 112.80n 0
+ 112.85n {vdd} 122.80n {vdd} 122.85n 0 137.80n 0 137.85n {vdd} 147.80n {vdd} 147.85n 0 152.80n 0
+ 152.85n {vdd} 157.80n {vdd} 157.85n 0 167.80n 0 167.85n {vdd} 172.80n {vdd} 172.85n 0 182.80n 0
+ 182.85n {vdd} 197.80n {vdd} 197.85n 0 207.80n 0 207.85n {vdd} 212.80n {vdd} 212.85n 0 232.80n 0
+ 232.85n {vdd} 237.80n {vdd} 237.85n 0 242.80n 0 242.85n {vdd} 247.80n {vdd} 247.85n 0 267.80n 0
+ 267.85n {vdd} 272.80n {vdd} 272.85n 0 282.80n 0 282.85n {vdd} 297.80n {vdd} 297.85n 0 307.80n 0
+ 307.85n {vdd} 312.80n {vdd} 312.85n 0 )
vbit1 D1 0 pwl(
+ 0 0 7.80n 0 7.85n {vdd} 17.80n {vdd} 17.85n 0 32.80n 0 32.85n {vdd} 37.80n {vdd} 37.85n 0 47.80n 0
+ 47.85n {vdd} 52.80n {vdd} 52.85n 0 57.80n 0 57.85n {vdd} 62.80n {vdd} 62.85n 0 67.80n 0
+ 67.85n {vdd} 72.80n {vdd} 72.85n 0 77.80n 0 77.85n {vdd} 82.80n {vdd} 82.85n 0 87.80n 0
+ 87.85n {vdd} 92.80n {vdd} 92.85n 0 97.80n 0 97.85n {vdd} 102.80n {vdd} 102.85n 0 107.80n 0
+ 107.85n {vdd} 112.80n {vdd} 112.85n 0 122.80n 0 122.85n {vdd} 127.80n {vdd} 127.85n 0 142.80n 0
+ 142.85n {vdd} 152.80n {vdd} 152.85n 0 162.80n 0 162.85n {vdd} 167.80n {vdd} 167.85n 0 177.80n 0
+ 177.85n {vdd} 192.80n {vdd} 192.85n 0 197.80n 0 197.85n {vdd} 207.80n {vdd} 207.85n 0 212.80n 0
+ 212.85n {vdd} 217.80n {vdd} 217.85n 0 222.80n 0 222.85n {vdd} 227.80n {vdd} 227.85n 0 232.80n 0
+ 232.85n {vdd} 237.80n {vdd} 237.85n 0 242.80n 0 242.85n {vdd} 247.80n {vdd} 247.85n 0 252.80n 0
+ 252.85n {vdd} 257.80n {vdd} 257.85n 0 262.80n 0 262.85n {vdd} 267.80n {vdd} 267.85n 0 272.80n 0
+ 272.85n {vdd} 282.80n {vdd} 282.85n 0 287.80n 0 287.85n {vdd} 302.80n {vdd} 302.85n 0 312.80n 0
+ 312.85n {vdd} )
vbit0 D0 0 pwl(
+ 0 0 17.80n 0 17.85n {vdd} 22.80n {vdd} 22.85n 0 37.80n 0 37.85n {vdd} 47.80n {vdd} 47.85n 0
+ 52.80n 0 52.85n {vdd} 62.80n {vdd} 62.85n 0 77.80n 0 77.85n {vdd} 82.80n {vdd} 82.85n 0 97.80n 0
+ 97.85n {vdd} 107.80n {vdd} 107.85n 0 112.80n 0 112.85n {vdd} 122.80n {vdd} 122.85n 0 137.80n 0
+ 137.85n {vdd} 142.80n {vdd} 142.85n 0 162.80n 0 162.85n {vdd} 177.80n {vdd} 177.85n 0 182.80n 0
+ 182.85n {vdd} 197.80n {vdd} 197.85n 0 207.80n 0 207.85n {vdd} 212.80n {vdd} 212.85n 0 222.80n 0
+ 222.85n {vdd} 237.80n {vdd} 237.85n 0 242.80n 0 242.85n {vdd} 257.80n {vdd} 257.85n 0 267.80n 0
+ 267.85n {vdd} 272.80n {vdd} 272.85n 0 282.80n 0 282.85n {vdd} 297.80n {vdd} 297.85n 0 302.80n 0
+ 302.85n {vdd} )
