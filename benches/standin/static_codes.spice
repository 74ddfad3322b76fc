* static code table of 71 points and its bits: written by benches/standin/standin.py. Do not edit.

.csparam last_index=70

* CODE SOURCE
* One dc sweep of vindex steps CODE through the table, so each point starts from the last solution.
vindex INDEX 0 0
bcode CODE 0 v = pwl(v(INDEX),
+ 0, 0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 8, 6, 12, 7, 16, 8, 20, 9, 24, 10, 28, 11, 32, 12, 36, 13, 40,
+ 14, 44, 15, 48, 16, 52, 17, 56, 18, 60, 19, 63, 20, 64, 21, 68, 22, 72, 23, 76, 24, 80, 25, 84,
+ 26, 88, 27, 92, 28, 96, 29, 100, 30, 104, 31, 108, 32, 112, 33, 116, 34, 120, 35, 124, 36, 127,
+ 37, 128, 38, 132, 39, 136, 40, 140, 41, 144, 42, 148, 43, 152, 44, 156, 45, 160, 46, 164, 47, 168,
+ 48, 172, 49, 176, 50, 180, 51, 184, 52, 188, 53, 191, 54, 192, 55, 196, 56, 200, 57, 204, 58, 208,
+ 59, 212, 60, 216, 61, 220, 62, 224, 63, 228, 64, 232, 65, 236, 66, 240, 67, 244, 68, 248, 69, 251,
+ 70, 252)

* BITS
.func bit(code, k) {floor(code / 2**k) - 2*floor(code / 2**(k + 1))}
bbit7 D7 0 v = {vdd}*bit(floor(v(CODE) + 0.5), 7)
bbit6 D6 0 v = {vdd}*bit(floor(v(CODE) + 0.5), 6)
bbit5 D5 0 v = {vdd}*bit(floor(v(CODE) + 0.5), 5)
bbit4 D4 0 v = {vdd}*bit(floor(v(CODE) + 0.5), 4)
bbit3 D3 0 v = {vdd}*bit(floor(v(CODE) + 0.5), 3)
bbit2 D2 0 v = {vdd}*bit(floor(v(CODE) + 0.5), 2)
bbit1 D1 0 v = {vdd}*bit(floor(v(CODE) + 0.5), 1)
bbit0 D0 0 v = {vdd}*bit(floor(v(CODE) + 0.5), 0)
