* failure kind "other": a device of a model that does not exist.
V1 a 0 1
M1 a a 0 0 nmos_bogus l=20n nfin=1
.control
op
wrdata out.txt v(a)
.endc
.end
