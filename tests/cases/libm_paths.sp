* exp of three arguments that glibc's FMA and baseline code round apart
v1 a 0 1
r1 a 0 1k
.control
set numdgt = 17
op
let exp_1 = exp(1002755819/4e10)
let exp_2 = exp(1003215121/4e10)
let exp_3 = exp(1009003910/4e10)
print exp_1 exp_2 exp_3
.endc
.end
