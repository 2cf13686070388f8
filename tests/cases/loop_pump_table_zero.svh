// test input: a pump table whose band 8 has code 0
localparam logic [63:0] PUMP_TABLE_RESET = 64'h6666_6660_6666_7789;
