* Input-referred noise over f0(1 +/- 1/2Q) at the tuned codes, into vn_in_uv.
setplot const
let fnl = f0m*(1 - 1/(2*qm))
let fnh = f0m*(1 + 1/(2*qm))
let vn_in_uv = 0
noise v(outd) vsrc lin 200 $&fnl $&fnh
let const.vn_in_uv = 1e6*inoise_total
setplot const
print vn_in_uv
