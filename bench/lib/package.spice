* BOND WIRE
* One supply or ground pin of the package, chip side first
.subckt bondwire CHIP BOARD
Lwire CHIP mid 1n
Rwire mid BOARD 50m
.ends bondwire
