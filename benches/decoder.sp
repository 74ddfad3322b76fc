row and column decoders with the 63 local gates of the array, and the dummy decoder, at 200 MHz
.include $ROOT/build/netlists/sizes.spice

* SOLVER
* KLU in place of Sparse 1.3. At ff and -40 C Sparse took about sixty times longer to factor the same
* matrices, and the run about 18 minutes instead of 4.
.option klu

* SUPPLY
vddd VDDD 0 {vdd}

* CODE
* CLK would rise at 0, 5 ns, 10 ns and so on. The code changes 0.5 ns after each rising edge, the latest that
* the plan allows, so the sample 2 ns later falls on the falling edge, where the latches open.
*
* The six MSBs step from 0 up to 8, jump from 8 to 15, step to 16, jump to 23 and so on up to 56, step from 56
* up to 63 and wrap to 0 at 140.5 ns. Each column line thus rises alone and each row line rises while all column
* lines fall, as in a full count, and the wrap turns off all 63 cells at once. Every output and line rises and
* falls. D1 and D0 count along with the 28 changes.
*
* Keep the single steps from 56 to 63. With a jump in their place, cell 0 settled 10 ps sooner at the wrap at
* tt than after the full count.
vd0 D0 0 pulse(0 {vdd} 5.5n 100p 100p 4.9n 10n)
vd1 D1 0 pulse(0 {vdd} 10.5n 100p 100p 9.9n 20n)
vd2 D2 0 pwl(0 0 5.5n 0 5.6n {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 25.5n 0
+ 25.6n {vdd} 30.5n {vdd} 30.6n 0 35.5n 0 35.6n {vdd} 40.5n {vdd} 40.6n 0 45.5n 0 45.6n {vdd} 50.5n {vdd}
+ 50.6n 0 55.5n 0 55.6n {vdd} 60.5n {vdd} 60.6n 0 65.5n 0 65.6n {vdd} 70.5n {vdd} 70.6n 0 75.5n 0 75.6n {vdd}
+ 80.5n {vdd} 80.6n 0 85.5n 0 85.6n {vdd} 90.5n {vdd} 90.6n 0 95.5n 0 95.6n {vdd} 100.5n {vdd} 100.6n 0
+ 105.5n 0 105.6n {vdd} 110.5n {vdd} 110.6n 0 115.5n 0 115.6n {vdd} 120.5n {vdd} 120.6n 0 125.5n 0
+ 125.6n {vdd} 130.5n {vdd} 130.6n 0 135.5n 0 135.6n {vdd} 140.5n {vdd} 140.6n 0)
vd3 D3 0 pwl(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd} 40.5n {vdd} 40.6n 0 45.5n 0
+ 45.6n {vdd} 50.5n {vdd} 50.6n 0 55.5n 0 55.6n {vdd} 60.5n {vdd} 60.6n 0 65.5n 0 65.6n {vdd} 70.5n {vdd}
+ 70.6n 0 75.5n 0 75.6n {vdd} 80.5n {vdd} 80.6n 0 85.5n 0 85.6n {vdd} 90.5n {vdd} 90.6n 0 95.5n 0 95.6n {vdd}
+ 100.5n {vdd} 100.6n 0 110.5n 0 110.6n {vdd} 120.5n {vdd} 120.6n 0 130.5n 0 130.6n {vdd} 140.5n {vdd}
+ 140.6n 0)
vd4 D4 0 pwl(0 0 20.5n 0 20.6n {vdd} 40.5n {vdd} 40.6n 0 45.5n 0 45.6n {vdd} 50.5n {vdd} 50.6n 0 55.5n 0
+ 55.6n {vdd} 60.5n {vdd} 60.6n 0 65.5n 0 65.6n {vdd} 70.5n {vdd} 70.6n 0 75.5n 0 75.6n {vdd} 80.5n {vdd}
+ 80.6n 0 85.5n 0 85.6n {vdd} 90.5n {vdd} 90.6n 0 95.5n 0 95.6n {vdd} 100.5n {vdd} 100.6n 0 120.5n 0
+ 120.6n {vdd} 140.5n {vdd} 140.6n 0)
vd5 D5 0 pwl(0 0 40.5n 0 40.6n {vdd} 50.5n {vdd} 50.6n 0 60.5n 0 60.6n {vdd} 70.5n {vdd} 70.6n 0 80.5n 0
+ 80.6n {vdd} 90.5n {vdd} 90.6n 0 100.5n 0 100.6n {vdd} 140.5n {vdd} 140.6n 0)
vd6 D6 0 pwl(0 0 50.5n 0 50.6n {vdd} 70.5n {vdd} 70.6n 0 90.5n 0 90.6n {vdd} 140.5n {vdd} 140.6n 0)
vd7 D7 0 pwl(0 0 70.5n 0 70.6n {vdd} 140.5n {vdd} 140.6n 0)

* DECODERS
xrows D7 D6 D5 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 VDDD 0 row_decoder
xcolumns D4 D3 D2 COLUMN1 COLUMN2 COLUMN3 COLUMN4 COLUMN5 COLUMN6 COLUMN7 VDDD 0 column_decoder
xdummy D0 D1 lsb0 lsb1 VDDD 0 dummy_decoder

* LINE WIRES
* Each line's wiring in the switch array, its capacitance to ground and to other nets summed from the
* extracted switch_array of the record run of commit b8ae39d and rounded up. The latch inputs below add
* the gates.
crow1 ROW1 0 57f
crow2 ROW2 0 70f
crow3 ROW3 0 72f
crow4 ROW4 0 77f
crow5 ROW5 0 79f
crow6 ROW6 0 84f
crow7 ROW7 0 81f
ccolumn1 COLUMN1 0 40f
ccolumn2 COLUMN2 0 40f
ccolumn3 COLUMN3 0 40f
ccolumn4 COLUMN4 0 40f
ccolumn5 COLUMN5 0 40f
ccolumn6 COLUMN6 0 40f
ccolumn7 COLUMN7 0 40f

* LATCH INPUTS
* The D input of a cell's latch, the gates of mdp1 and mdn1. Each slice's latch is sized for its own
* switch pairs, so a local gate drives the latch of a cell of 4 units, and the dummy decoder's outputs
* those of the cells of 1 and 2 units.
.subckt latch_input d vddd
xn 0 d 0 0 sg13_hv_nmos w={wn_latch_4u} l={ln_latch_4u}
xp vddd d vddd vddd sg13_hv_pmos w={wp_latch_4u} l={lp_latch_4u}
.ends

.subckt latch_input_1u d vddd
xn 0 d 0 0 sg13_hv_nmos w={wn_latch} l={ln_latch}
xp vddd d vddd vddd sg13_hv_pmos w={wp_latch} l={lp_latch}
.ends

.subckt latch_input_2u d vddd
xn 0 d 0 0 sg13_hv_nmos w={wn_latch_2u} l={ln_latch_2u}
xp vddd d vddd vddd sg13_hv_pmos w={wp_latch_2u} l={lp_latch_2u}
.ends

xload0 lsb0 VDDD latch_input_1u
xload1 lsb1 VDDD latch_input_2u

* ARRAY
* The cell in row i and column j takes row[i], row[i+1] and column[j]. row[0] is high, row[8] low, and
* column[j] is the column decoder's line j + 1, so column[7] is low. Cell 8i + j is on when the code exceeds
* its index.
* row 0
xgate00 VDDD ROW1 COLUMN1 on00 VDDD 0 local_gate
xload00 on00 VDDD latch_input
xgate01 VDDD ROW1 COLUMN2 on01 VDDD 0 local_gate
xload01 on01 VDDD latch_input
xgate02 VDDD ROW1 COLUMN3 on02 VDDD 0 local_gate
xload02 on02 VDDD latch_input
xgate03 VDDD ROW1 COLUMN4 on03 VDDD 0 local_gate
xload03 on03 VDDD latch_input
xgate04 VDDD ROW1 COLUMN5 on04 VDDD 0 local_gate
xload04 on04 VDDD latch_input
xgate05 VDDD ROW1 COLUMN6 on05 VDDD 0 local_gate
xload05 on05 VDDD latch_input
xgate06 VDDD ROW1 COLUMN7 on06 VDDD 0 local_gate
xload06 on06 VDDD latch_input
xgate07 VDDD ROW1 0 on07 VDDD 0 local_gate
xload07 on07 VDDD latch_input

* row 1
xgate10 ROW1 ROW2 COLUMN1 on10 VDDD 0 local_gate
xload10 on10 VDDD latch_input
xgate11 ROW1 ROW2 COLUMN2 on11 VDDD 0 local_gate
xload11 on11 VDDD latch_input
xgate12 ROW1 ROW2 COLUMN3 on12 VDDD 0 local_gate
xload12 on12 VDDD latch_input
xgate13 ROW1 ROW2 COLUMN4 on13 VDDD 0 local_gate
xload13 on13 VDDD latch_input
xgate14 ROW1 ROW2 COLUMN5 on14 VDDD 0 local_gate
xload14 on14 VDDD latch_input
xgate15 ROW1 ROW2 COLUMN6 on15 VDDD 0 local_gate
xload15 on15 VDDD latch_input
xgate16 ROW1 ROW2 COLUMN7 on16 VDDD 0 local_gate
xload16 on16 VDDD latch_input
xgate17 ROW1 ROW2 0 on17 VDDD 0 local_gate
xload17 on17 VDDD latch_input

* row 2
xgate20 ROW2 ROW3 COLUMN1 on20 VDDD 0 local_gate
xload20 on20 VDDD latch_input
xgate21 ROW2 ROW3 COLUMN2 on21 VDDD 0 local_gate
xload21 on21 VDDD latch_input
xgate22 ROW2 ROW3 COLUMN3 on22 VDDD 0 local_gate
xload22 on22 VDDD latch_input
xgate23 ROW2 ROW3 COLUMN4 on23 VDDD 0 local_gate
xload23 on23 VDDD latch_input
xgate24 ROW2 ROW3 COLUMN5 on24 VDDD 0 local_gate
xload24 on24 VDDD latch_input
xgate25 ROW2 ROW3 COLUMN6 on25 VDDD 0 local_gate
xload25 on25 VDDD latch_input
xgate26 ROW2 ROW3 COLUMN7 on26 VDDD 0 local_gate
xload26 on26 VDDD latch_input
xgate27 ROW2 ROW3 0 on27 VDDD 0 local_gate
xload27 on27 VDDD latch_input

* row 3
xgate30 ROW3 ROW4 COLUMN1 on30 VDDD 0 local_gate
xload30 on30 VDDD latch_input
xgate31 ROW3 ROW4 COLUMN2 on31 VDDD 0 local_gate
xload31 on31 VDDD latch_input
xgate32 ROW3 ROW4 COLUMN3 on32 VDDD 0 local_gate
xload32 on32 VDDD latch_input
xgate33 ROW3 ROW4 COLUMN4 on33 VDDD 0 local_gate
xload33 on33 VDDD latch_input
xgate34 ROW3 ROW4 COLUMN5 on34 VDDD 0 local_gate
xload34 on34 VDDD latch_input
xgate35 ROW3 ROW4 COLUMN6 on35 VDDD 0 local_gate
xload35 on35 VDDD latch_input
xgate36 ROW3 ROW4 COLUMN7 on36 VDDD 0 local_gate
xload36 on36 VDDD latch_input
xgate37 ROW3 ROW4 0 on37 VDDD 0 local_gate
xload37 on37 VDDD latch_input

* row 4
xgate40 ROW4 ROW5 COLUMN1 on40 VDDD 0 local_gate
xload40 on40 VDDD latch_input
xgate41 ROW4 ROW5 COLUMN2 on41 VDDD 0 local_gate
xload41 on41 VDDD latch_input
xgate42 ROW4 ROW5 COLUMN3 on42 VDDD 0 local_gate
xload42 on42 VDDD latch_input
xgate43 ROW4 ROW5 COLUMN4 on43 VDDD 0 local_gate
xload43 on43 VDDD latch_input
xgate44 ROW4 ROW5 COLUMN5 on44 VDDD 0 local_gate
xload44 on44 VDDD latch_input
xgate45 ROW4 ROW5 COLUMN6 on45 VDDD 0 local_gate
xload45 on45 VDDD latch_input
xgate46 ROW4 ROW5 COLUMN7 on46 VDDD 0 local_gate
xload46 on46 VDDD latch_input
xgate47 ROW4 ROW5 0 on47 VDDD 0 local_gate
xload47 on47 VDDD latch_input

* row 5
xgate50 ROW5 ROW6 COLUMN1 on50 VDDD 0 local_gate
xload50 on50 VDDD latch_input
xgate51 ROW5 ROW6 COLUMN2 on51 VDDD 0 local_gate
xload51 on51 VDDD latch_input
xgate52 ROW5 ROW6 COLUMN3 on52 VDDD 0 local_gate
xload52 on52 VDDD latch_input
xgate53 ROW5 ROW6 COLUMN4 on53 VDDD 0 local_gate
xload53 on53 VDDD latch_input
xgate54 ROW5 ROW6 COLUMN5 on54 VDDD 0 local_gate
xload54 on54 VDDD latch_input
xgate55 ROW5 ROW6 COLUMN6 on55 VDDD 0 local_gate
xload55 on55 VDDD latch_input
xgate56 ROW5 ROW6 COLUMN7 on56 VDDD 0 local_gate
xload56 on56 VDDD latch_input
xgate57 ROW5 ROW6 0 on57 VDDD 0 local_gate
xload57 on57 VDDD latch_input

* row 6
xgate60 ROW6 ROW7 COLUMN1 on60 VDDD 0 local_gate
xload60 on60 VDDD latch_input
xgate61 ROW6 ROW7 COLUMN2 on61 VDDD 0 local_gate
xload61 on61 VDDD latch_input
xgate62 ROW6 ROW7 COLUMN3 on62 VDDD 0 local_gate
xload62 on62 VDDD latch_input
xgate63 ROW6 ROW7 COLUMN4 on63 VDDD 0 local_gate
xload63 on63 VDDD latch_input
xgate64 ROW6 ROW7 COLUMN5 on64 VDDD 0 local_gate
xload64 on64 VDDD latch_input
xgate65 ROW6 ROW7 COLUMN6 on65 VDDD 0 local_gate
xload65 on65 VDDD latch_input
xgate66 ROW6 ROW7 COLUMN7 on66 VDDD 0 local_gate
xload66 on66 VDDD latch_input
xgate67 ROW6 ROW7 0 on67 VDDD 0 local_gate
xload67 on67 VDDD latch_input

* row 7, whose column 7 is the 64th tile of the LSB cells
xgate70 ROW7 0 COLUMN1 on70 VDDD 0 local_gate
xload70 on70 VDDD latch_input
xgate71 ROW7 0 COLUMN2 on71 VDDD 0 local_gate
xload71 on71 VDDD latch_input
xgate72 ROW7 0 COLUMN3 on72 VDDD 0 local_gate
xload72 on72 VDDD latch_input
xgate73 ROW7 0 COLUMN4 on73 VDDD 0 local_gate
xload73 on73 VDDD latch_input
xgate74 ROW7 0 COLUMN5 on74 VDDD 0 local_gate
xload74 on74 VDDD latch_input
xgate75 ROW7 0 COLUMN6 on75 VDDD 0 local_gate
xload75 on75 VDDD latch_input
xgate76 ROW7 0 COLUMN7 on76 VDDD 0 local_gate
xload76 on76 VDDD latch_input

.control
set num_threads=1
save D0 D1 D2 D3 D4 D5 D6 D7 VDDD lsb0 lsb1
save ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 COLUMN1 COLUMN2 COLUMN3 COLUMN4 COLUMN5 COLUMN6 COLUMN7
save on00 on01 on02 on03 on04 on05 on06 on07 on10 on11 on12 on13 on14 on15 on16 on17
save on20 on21 on22 on23 on24 on25 on26 on27 on30 on31 on32 on33 on34 on35 on36 on37
save on40 on41 on42 on43 on44 on45 on46 on47 on50 on51 on52 on53 on54 on55 on56 on57
save on60 on61 on62 on63 on64 on65 on66 on67 on70 on71 on72 on73 on74 on75 on76
tran 10p 145.5n 0 20p
linearize
let supply = v(VDDD)[0]
let half = supply/2
let band = 0.1*supply

* PERIODS
* since is the time after the last change of the code. The first period starts from the operating point and
* is left out. sample marks the point 2 ns after each change.
let since = time - 5n*floor((time - 0.5n)/5n) - 0.5n
let checked = time gt 5.5n
let sample = checked and (abs(since - 2n) lt 5p)
let samples = mean(sample)*length(sample)

* code of the six MSBs, and its row and column values
let code = (v(D2) gt half) + 2*(v(D3) gt half) + 4*(v(D4) gt half)
let code = code + 8*(v(D5) gt half) + 16*(v(D6) gt half) + 32*(v(D7) gt half)
let rows = floor(code/8 + 0.01)
let columns = code - 8*rows

* LOCAL GATES
* An output has settled once it stays within 10 % of the supply of the level that the code asks for. It is
* wrong when it lies on the other side of half the supply at the sample.
let wrong = 0
let settle = 0
let margin = supply
let index = 0
let worst_index = -1
foreach out on00 on01 on02 on03 on04 on05 on06 on07 on10 on11 on12 on13 on14 on15 on16 on17 on20 on21 on22 on23 on24 on25 on26 on27 on30 on31 on32 on33 on34 on35 on36 on37 on40 on41 on42 on43 on44 on45 on46 on47 on50 on51 on52 on53 on54 on55 on56 on57 on60 on61 on62 on63 on64 on65 on66 on67 on70 on71 on72 on73 on74 on75 on76
  let level = v($out)
  let high = code gt index
  let away = abs(level - supply*high) gt band
  let settle_out = vecmax(checked*away*since)
  if settle_out gt settle
    let settle = settle_out
    let worst_index = index
  end
  let wrong = wrong + mean(sample*((level gt half) ne high))*length(sample)
  let margin = min(margin, vecmin(sample*(level - half)*(2*high - 1) + (1 - sample)*supply))
  let index = index + 1
end
let outputs = index

* DECODER LINES
let line_settle = 0
let k = 1
foreach line ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
  let away = abs(v($line) - supply*(rows ge k)) gt band
  let line_settle = max(line_settle, vecmax(checked*away*since))
  let k = k + 1
end
let k = 1
foreach line COLUMN1 COLUMN2 COLUMN3 COLUMN4 COLUMN5 COLUMN6 COLUMN7
  let away = abs(v($line) - supply*(columns ge k)) gt band
  let line_settle = max(line_settle, vecmax(checked*away*since))
  let k = k + 1
end

* DUMMY DECODER
let away = abs(v(lsb0) - supply*(v(D0) gt half)) gt band
let dummy_settle = vecmax(checked*away*since)
let away = abs(v(lsb1) - supply*(v(D1) gt half)) gt band
let dummy_settle = max(dummy_settle, vecmax(checked*away*since))
let dummy_wrong = mean(sample*((v(lsb0) gt half) ne (v(D0) gt half)))*length(sample)
let dummy_wrong = dummy_wrong + mean(sample*((v(lsb1) gt half) ne (v(D1) gt half)))*length(sample)

* FIGURES
* A sample that the time grid misses counts as 63 wrong outputs, so a broken grid can't pass.
let wrong_outputs = floor(wrong + 0.5) + 63*abs(28 - samples) + 28*abs(63 - outputs)
let settle_ns = settle*1e9
let sample_margin_v = margin
let line_settle_ns = line_settle*1e9
let dummy_settle_ns = dummy_settle*1e9
let dummy_wrong_outputs = floor(dummy_wrong + 0.5)

* 28 samples of 63 outputs
print samples outputs
* bound 0, with the smallest distance of a sampled output from half the supply beside it
print wrong_outputs sample_margin_v
* bound 2 ns, 40 % of the period
print settle_ns worst_index
print line_settle_ns
* bound 2 ns, so the LSB cells' latches see settled data with the rest
print dummy_settle_ns dummy_wrong_outputs
.endc
.end
