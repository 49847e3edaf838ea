Endless loop
.control
let i = 0
while 1
  let i = i + 1
end
.endc
.end
