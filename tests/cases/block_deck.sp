bias window bench
.include spice/dline.sp
.include /abs/keep.sp
.param points=3
vdd vdd 0 {vdd}
.control
echo "vlo_v = 0.25"
shell sh $ROOT/benches/cost.sh
.endc
.end
