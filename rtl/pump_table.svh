// pump code by N, reset values of the register's pump table
// icp code k gives (k + 1) pump units; see doc/datasheet.rst for the unit current
localparam logic [3:0] ICP_N10 = 4'd11;
localparam logic [3:0] ICP_N12 = 4'd11;
localparam logic [3:0] ICP_N14 = 4'd11;
localparam logic [3:0] ICP_N16 = 4'd11;
