* Bench copies of one finger of an lvt device, terminals held by voltage-controlled sources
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
