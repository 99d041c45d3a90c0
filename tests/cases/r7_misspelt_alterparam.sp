* r7_misspelt_alterparam.sp: alterparam of a misspelt parameter name
.param rtop=1k

* divider
vsupply nin 0 1
rtop nin nout {rtop}
rbottom nout 0 1k

.control
set num_threads=1
alterparam rtpo=3k
reset
op
let v_out = v(nout)
echo "@@ probe p0 v_out $&v_out"
.endc
.end
