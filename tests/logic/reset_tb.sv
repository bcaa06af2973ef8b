// Reset test: counts output bits that are X or Z after reset, for every register address
`timescale 1ns / 1ps

module reset_tb;

    logic       clk_ctrl = 1'b0;
    logic       rst_n;
    logic       upw_a = 1'b0, dnw_a = 1'b0, ckf_a = 1'b0;
    logic       upw_b = 1'b0, dnw_b = 1'b0, ckf_b = 1'b0;
    logic       sel = 1'b0, hold_a = 1'b0, hold_b = 1'b0, freeze = 1'b0, ref_div4 = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;

    wire [3:0] band_a, band_b, icp_a, icp_b;
    wire [1:0] nsel_a, nsel_b;
    wire       preset_a, preset_b, restart_a, restart_b, arm_a, arm_b, clr_a, clr_b;
    wire       swreq, release_a, release_b, thaw, lock;
    wire [7:0] status, reg_rdata;

    isetwin_ctrl dut (.*);

    always #2 clk_ctrl = ~clk_ctrl;
    always #8 ref_div4 = ~ref_div4;

    wire [53:0] outputs = {band_a, band_b, nsel_a, nsel_b, icp_a, icp_b, preset_a, preset_b,
                           restart_a, restart_b, arm_a, arm_b, clr_a, clr_b, swreq, release_a,
                           release_b, thaw, lock, status, reg_rdata};

    int unknown = 0;

    task automatic count(input string when);
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) begin
                unknown++;
                $display("unknown output bit %0d %s (address %0d)", i, when, reg_addr);
            end
    endtask

    initial begin
        // asserted from power-up (X to 0) with the clock stopped, then with it running
        #0.5 rst_n = 1'b0;
        #0.5 count("in reset, no clock yet");
        repeat (4) @(posedge clk_ctrl);
        #1 count("in reset");
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ctrl);
        for (int address = 0; address < 8; address++) begin
            reg_addr = address[2:0];
            #1 count("after reset");
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
