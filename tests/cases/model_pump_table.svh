// test input: a pump table with band 0 at code 8 and band 15 at code 3
localparam logic [63:0] PUMP_TABLE_RESET = 64'h3333_4445_5566_7778;
