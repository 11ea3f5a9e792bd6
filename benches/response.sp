dansvf response and input noise density at one tuned target
.include lib/fixture.sp
vftarget ftarget 0 {f_target}
vqtarget qtarget 0 10
.control
.include lib/tune.ctl
ac dec 100 50e6 1.5e9
wrdata response.txt vdb(outd)
noise v(outd) vsrc dec 50 100e6 1e9
setplot previous
wrdata noise_density.txt inoise_spectrum
setplot const
print f0m qm bankc vtapc qc
.endc
.end
