* dac8 stand-in of the decoders, 63 cell_4u, one cell_2u and one unit_cell: written by benches/standin/standin.py. Do not edit.

.subckt dac8_standin IOUTP IOUTN D7 D6 D5 D4 D3 D2 D1 D0 CLK VBIAS VCAS VSWH VSWL VDDD VSS

* DECODERS
xrows D7 D6 D5 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 VDDD VSS row_decoder
xcolumns D4 D3 D2 COLUMN1 COLUMN2 COLUMN3 COLUMN4 COLUMN5 COLUMN6 COLUMN7 VDDD VSS column_decoder
xdummy D0 D1 on_lsb0 on_lsb1 VDDD VSS dummy_decoder

* UNARY CELLS
* Cell 8i + j takes row[i], row[i + 1] and column[j], and is on when the six MSBs exceed 8i + j.
* row[0] is VDDD, row[8] is VSS, column[j] is line j + 1 of the column decoder and column[7] is VSS.
xgate00 VDDD ROW1 COLUMN1 on00 VDDD VSS local_gate
xunary00 IOUTP IOUTN on00 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate01 VDDD ROW1 COLUMN2 on01 VDDD VSS local_gate
xunary01 IOUTP IOUTN on01 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate02 VDDD ROW1 COLUMN3 on02 VDDD VSS local_gate
xunary02 IOUTP IOUTN on02 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate03 VDDD ROW1 COLUMN4 on03 VDDD VSS local_gate
xunary03 IOUTP IOUTN on03 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate04 VDDD ROW1 COLUMN5 on04 VDDD VSS local_gate
xunary04 IOUTP IOUTN on04 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate05 VDDD ROW1 COLUMN6 on05 VDDD VSS local_gate
xunary05 IOUTP IOUTN on05 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate06 VDDD ROW1 COLUMN7 on06 VDDD VSS local_gate
xunary06 IOUTP IOUTN on06 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate07 VDDD ROW1 VSS on07 VDDD VSS local_gate
xunary07 IOUTP IOUTN on07 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate10 ROW1 ROW2 COLUMN1 on10 VDDD VSS local_gate
xunary10 IOUTP IOUTN on10 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate11 ROW1 ROW2 COLUMN2 on11 VDDD VSS local_gate
xunary11 IOUTP IOUTN on11 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate12 ROW1 ROW2 COLUMN3 on12 VDDD VSS local_gate
xunary12 IOUTP IOUTN on12 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate13 ROW1 ROW2 COLUMN4 on13 VDDD VSS local_gate
xunary13 IOUTP IOUTN on13 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate14 ROW1 ROW2 COLUMN5 on14 VDDD VSS local_gate
xunary14 IOUTP IOUTN on14 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate15 ROW1 ROW2 COLUMN6 on15 VDDD VSS local_gate
xunary15 IOUTP IOUTN on15 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate16 ROW1 ROW2 COLUMN7 on16 VDDD VSS local_gate
xunary16 IOUTP IOUTN on16 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate17 ROW1 ROW2 VSS on17 VDDD VSS local_gate
xunary17 IOUTP IOUTN on17 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate20 ROW2 ROW3 COLUMN1 on20 VDDD VSS local_gate
xunary20 IOUTP IOUTN on20 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate21 ROW2 ROW3 COLUMN2 on21 VDDD VSS local_gate
xunary21 IOUTP IOUTN on21 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate22 ROW2 ROW3 COLUMN3 on22 VDDD VSS local_gate
xunary22 IOUTP IOUTN on22 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate23 ROW2 ROW3 COLUMN4 on23 VDDD VSS local_gate
xunary23 IOUTP IOUTN on23 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate24 ROW2 ROW3 COLUMN5 on24 VDDD VSS local_gate
xunary24 IOUTP IOUTN on24 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate25 ROW2 ROW3 COLUMN6 on25 VDDD VSS local_gate
xunary25 IOUTP IOUTN on25 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate26 ROW2 ROW3 COLUMN7 on26 VDDD VSS local_gate
xunary26 IOUTP IOUTN on26 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate27 ROW2 ROW3 VSS on27 VDDD VSS local_gate
xunary27 IOUTP IOUTN on27 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate30 ROW3 ROW4 COLUMN1 on30 VDDD VSS local_gate
xunary30 IOUTP IOUTN on30 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate31 ROW3 ROW4 COLUMN2 on31 VDDD VSS local_gate
xunary31 IOUTP IOUTN on31 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate32 ROW3 ROW4 COLUMN3 on32 VDDD VSS local_gate
xunary32 IOUTP IOUTN on32 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate33 ROW3 ROW4 COLUMN4 on33 VDDD VSS local_gate
xunary33 IOUTP IOUTN on33 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate34 ROW3 ROW4 COLUMN5 on34 VDDD VSS local_gate
xunary34 IOUTP IOUTN on34 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate35 ROW3 ROW4 COLUMN6 on35 VDDD VSS local_gate
xunary35 IOUTP IOUTN on35 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate36 ROW3 ROW4 COLUMN7 on36 VDDD VSS local_gate
xunary36 IOUTP IOUTN on36 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate37 ROW3 ROW4 VSS on37 VDDD VSS local_gate
xunary37 IOUTP IOUTN on37 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate40 ROW4 ROW5 COLUMN1 on40 VDDD VSS local_gate
xunary40 IOUTP IOUTN on40 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate41 ROW4 ROW5 COLUMN2 on41 VDDD VSS local_gate
xunary41 IOUTP IOUTN on41 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate42 ROW4 ROW5 COLUMN3 on42 VDDD VSS local_gate
xunary42 IOUTP IOUTN on42 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate43 ROW4 ROW5 COLUMN4 on43 VDDD VSS local_gate
xunary43 IOUTP IOUTN on43 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate44 ROW4 ROW5 COLUMN5 on44 VDDD VSS local_gate
xunary44 IOUTP IOUTN on44 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate45 ROW4 ROW5 COLUMN6 on45 VDDD VSS local_gate
xunary45 IOUTP IOUTN on45 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate46 ROW4 ROW5 COLUMN7 on46 VDDD VSS local_gate
xunary46 IOUTP IOUTN on46 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate47 ROW4 ROW5 VSS on47 VDDD VSS local_gate
xunary47 IOUTP IOUTN on47 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate50 ROW5 ROW6 COLUMN1 on50 VDDD VSS local_gate
xunary50 IOUTP IOUTN on50 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate51 ROW5 ROW6 COLUMN2 on51 VDDD VSS local_gate
xunary51 IOUTP IOUTN on51 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate52 ROW5 ROW6 COLUMN3 on52 VDDD VSS local_gate
xunary52 IOUTP IOUTN on52 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate53 ROW5 ROW6 COLUMN4 on53 VDDD VSS local_gate
xunary53 IOUTP IOUTN on53 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate54 ROW5 ROW6 COLUMN5 on54 VDDD VSS local_gate
xunary54 IOUTP IOUTN on54 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate55 ROW5 ROW6 COLUMN6 on55 VDDD VSS local_gate
xunary55 IOUTP IOUTN on55 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate56 ROW5 ROW6 COLUMN7 on56 VDDD VSS local_gate
xunary56 IOUTP IOUTN on56 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate57 ROW5 ROW6 VSS on57 VDDD VSS local_gate
xunary57 IOUTP IOUTN on57 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate60 ROW6 ROW7 COLUMN1 on60 VDDD VSS local_gate
xunary60 IOUTP IOUTN on60 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate61 ROW6 ROW7 COLUMN2 on61 VDDD VSS local_gate
xunary61 IOUTP IOUTN on61 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate62 ROW6 ROW7 COLUMN3 on62 VDDD VSS local_gate
xunary62 IOUTP IOUTN on62 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate63 ROW6 ROW7 COLUMN4 on63 VDDD VSS local_gate
xunary63 IOUTP IOUTN on63 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate64 ROW6 ROW7 COLUMN5 on64 VDDD VSS local_gate
xunary64 IOUTP IOUTN on64 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate65 ROW6 ROW7 COLUMN6 on65 VDDD VSS local_gate
xunary65 IOUTP IOUTN on65 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate66 ROW6 ROW7 COLUMN7 on66 VDDD VSS local_gate
xunary66 IOUTP IOUTN on66 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate67 ROW6 ROW7 VSS on67 VDDD VSS local_gate
xunary67 IOUTP IOUTN on67 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate70 ROW7 VSS COLUMN1 on70 VDDD VSS local_gate
xunary70 IOUTP IOUTN on70 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate71 ROW7 VSS COLUMN2 on71 VDDD VSS local_gate
xunary71 IOUTP IOUTN on71 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate72 ROW7 VSS COLUMN3 on72 VDDD VSS local_gate
xunary72 IOUTP IOUTN on72 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate73 ROW7 VSS COLUMN4 on73 VDDD VSS local_gate
xunary73 IOUTP IOUTN on73 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate74 ROW7 VSS COLUMN5 on74 VDDD VSS local_gate
xunary74 IOUTP IOUTN on74 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate75 ROW7 VSS COLUMN6 on75 VDDD VSS local_gate
xunary75 IOUTP IOUTN on75 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u
xgate76 ROW7 VSS COLUMN7 on76 VDDD VSS local_gate
xunary76 IOUTP IOUTN on76 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_4u

* LSB CELLS
xbinary1 IOUTP IOUTN on_lsb1 CLK VBIAS VCAS VSWH VSWL VDDD VSS cell_2u
xbinary0 IOUTP IOUTN on_lsb0 CLK VBIAS VCAS VSWH VSWL VDDD VSS unit_cell
.ends
