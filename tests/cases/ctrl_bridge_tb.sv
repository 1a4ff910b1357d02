`timescale 1ns/1ps

// The stimulus of ctrl_bridge.sp on yq_ctrl alone: prints each edge of hold and rsel in ns.
module ctrl_bridge_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [1:0] range_sel = 2'b00;
    logic [3:0] rsel;
    logic       hold;
    logic       agc_on;

    yq_ctrl controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .agc_en    (1'b1),
        .range_sel (range_sel),
        .rsel      (rsel),
        .hold      (hold),
        .agc_on    (agc_on)
    );

    // CLK rises at 252.5 ns and every 1 us, as the bench's 5 ns edge crosses VDD/2.
    initial begin
        #252.5;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    initial begin
        #1002.5 rst_n = 1'b1;
        #3000   en = 1'b1;
        #6300   range_sel = 2'b01;
        #7700   $finish;
    end

    always @(hold)    $display("hold %0d %.1f", hold, $realtime);
    always @(rsel[0]) $display("rsel0 %0d %.1f", rsel[0], $realtime);
    always @(rsel[1]) $display("rsel1 %0d %.1f", rsel[1], $realtime);

endmodule
