olatap model paths deck: charge injection and settling of paths 0 and 1 at five dc levels

.include $ROOT/bench/model_block.spice

* each side's input sits at the common mode for slots 0 and 1, which bring both paths from the
* operating point into use, and then at +100, +50, 0, -50 and -100 mV for two slots each (slots 2 to
* 11), so that both paths are charged at every level. it steps 0.5 ns after the clock edge, once the
* last charge window has shut and before the next one opens.
.param ta={2*tslot+0.5n} tb={4*tslot+0.5n} tc={6*tslot+0.5n} td={8*tslot+0.5n} te={10*tslot+0.5n}
vsigp sigp 0 pwl(0 0.9 {ta} 0.9 {ta+1n} 1.0 {tb} 1.0 {tb+1n} 0.95 {tc} 0.95 {tc+1n} 0.9
+ {td} 0.9 {td+1n} 0.85 {te} 0.85 {te+1n} 0.8)
vsign sign 0 pwl(0 0.9 {ta} 0.9 {ta+1n} 0.8 {tb} 0.8 {tb+1n} 0.85 {tc} 0.85 {tc+1n} 0.9
+ {td} 0.9 {td+1n} 0.95 {te} 0.95 {te+1n} 1.0)

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

.control
set num_threads=1
* plates under their extracted names (xp0_b1) and their schematic ones (xp0.b1), of which ngspice keeps
* whichever exists
save time v(inp) v(inn) v(vref) v(vdd) v(ch0) v(ch1)
save v(xarray.xp0_b1) v(xarray.xp0.b1) v(xarray.xp0_b2) v(xarray.xp0.b2) v(xarray.xp0_a2) v(xarray.xp0.a2)
save v(xarray.xp1_b1) v(xarray.xp1.b1) v(xarray.xp1_b2) v(xarray.xp1.b2) v(xarray.xp1_a2) v(xarray.xp1.a2)
save v(xarray.xn0_b1) v(xarray.xn0.b1) v(xarray.xn0_b2) v(xarray.xn0.b2) v(xarray.xn0_a2) v(xarray.xn0.a2)
save v(xarray.xn1_b1) v(xarray.xn1.b1) v(xarray.xn1_b2) v(xarray.xn1.b2) v(xarray.xn1_a2) v(xarray.xn1.a2)
tran 0.1n 151n
set filetype=binary
write paths.raw
.endc
.end
