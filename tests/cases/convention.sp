Plain 1 kOhm across the filter nodes, driven and read as every bench does
Iin inn inp dc 0 ac 1
Rplain inp inn 1k
Vtop inp outp 0
Vbottom inn outn 0
Rreference inn 0 1meg
.control
ac dec 100 100k 1g
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata convention.txt vout vin
.endc
.end
