// pll_ctrl reset test

`timescale 1ps / 1ps

module pll_ctrl_reset_tb;

    localparam int REF_HALF_PS = 1000;
    localparam int FB_HALF_PS = 1000;
    localparam int FB_PHASE_PS = 370;
    localparam int OUTPUT_BITS = 24;

    logic       ref_clk = 1'b0;
    logic       fb = 1'b0;
    logic       rst_n = 1'b1;
    logic       vt_hi = 1'b0;
    logic       vt_lo = 1'b0;
    logic [2:0] bus_addr = 3'h0;
    logic [7:0] bus_wdata = 8'h00;
    logic       bus_write = 1'b0;
    logic       bus_read = 1'b0;

    logic       clk125;
    logic [7:0] bus_rdata;
    logic       bus_error;
    logic [4:0] bank;
    logic       pd_n;
    logic       win_en;
    logic       cp_en;
    logic       force_down;
    logic       vt_preset;
    logic [1:0] cp_trim;
    logic       lock;
    logic       lol;

    pll_ctrl dut (
        .ref_clk, .fb, .rst_n, .vt_hi, .vt_lo, .clk125,
        .bus_addr, .bus_wdata, .bus_write, .bus_read, .bus_rdata, .bus_error,
        .bank, .pd_n, .win_en, .cp_en, .force_down, .vt_preset, .cp_trim, .lock, .lol
    );

    // Run both clocks from the start
    always #(REF_HALF_PS) ref_clk = ~ref_clk;

    initial begin
        #(FB_PHASE_PS);
        forever #(FB_HALF_PS) fb = ~fb;
    end

    // Collect every output bit
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    logic                   checking = 1'b0;
    int                     checks = 0;

    assign outputs = {clk125, bus_rdata, bus_error, bank, pd_n, win_en, cp_en,
                      force_down, vt_preset, cp_trim, lock, lol};

    string names[OUTPUT_BITS];

    // Name every output bit
    initial begin
        unknown = '0;
        names[23] = "clk125";
        for (int i = 0; i < 8; i++) names[15 + i] = $sformatf("bus_rdata[%0d]", i);
        names[14] = "bus_error";
        for (int i = 0; i < 5; i++) names[9 + i] = $sformatf("bank[%0d]", i);
        names[8] = "pd_n";
        names[7] = "win_en";
        names[6] = "cp_en";
        names[5] = "force_down";
        names[4] = "vt_preset";
        names[3] = "cp_trim[1]";
        names[2] = "cp_trim[0]";
        names[1] = "lock";
        names[0] = "lol";
    end

    // Check on both ref edges
    always @(ref_clk) begin
        if (checking) begin
            #1;
            for (int i = 0; i < OUTPUT_BITS; i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
            end
            checks++;
        end
    end

    // Read one register over the bus
    task automatic read_register(input logic [2:0] address);
        @(negedge clk125);
        bus_addr = address;
        bus_read = 1'b1;
        @(negedge clk125);
        bus_read = 1'b0;
        $display("reset: 0x%0h reads 0x%02h, bus_error %b", address, bus_rdata, bus_error);
    endtask

    initial begin
        // Start with unknown flip-flops and clocks running
        $display("reset: clocks running, rst_n high, flip-flops unknown");
        repeat (8) @(posedge ref_clk);

        // Assert reset between clock edges
        #(REF_HALF_PS / 3);
        rst_n = 1'b0;
        $display("reset: rst_n low at %0t ps", $time);
        #(REF_HALF_PS / 3);
        checking = 1'b1;
        repeat (16) @(posedge ref_clk);

        // Release reset and watch
        #(REF_HALF_PS / 2);
        rst_n = 1'b1;
        $display("reset: rst_n high at %0t ps", $time);
        repeat (64) @(posedge clk125);

        // Read every register
        for (int address = 0; address <= 4; address++) read_register(3'(address));
        repeat (8) @(posedge clk125);

        $display("reset: %0d checks of %0d output bits", checks, OUTPUT_BITS);
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (unknown[i]) $display("reset: %s was X or Z", names[i]);
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
