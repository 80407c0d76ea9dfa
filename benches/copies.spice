* Bench copies of parts of the drawn blocks, held at the voltages of labelled nets by voltage-controlled sources
* The copies draw nothing from the circuit, and the labelled nets keep their names after extraction.

* one finger of an lvt device of mb_mirror
.subckt fold_copy_n d g s width=1 length=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
xm dc gc sc 0 sky130_fd_pr__nfet_01v8_lvt w={width} l={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends fold_copy_n
.subckt fold_copy_p d g s b width=1 length=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sky130_fd_pr__pfet_01v8_lvt w={width} l={length} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends fold_copy_p

* The core resistor of mb_core, 1.41 um wide and 26.7 um long as there. Its top is driven to the voltage of
* sense, and the bench measures the current between top and bottom with a 0 V source.
.subckt core_resistor_copy sense top bottom
ecopy top 0 sense 0 1
xresistor bottom 0 0 sky130_fd_pr__res_high_po_1p41 l=26.7
.ends core_resistor_copy
