// ------------------------------------------------------------------------------
// pll_ctrl_reset_tb.sv    unknown outputs of pll_ctrl after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

    localparam int OUTPUT_BITS = 33;

    logic        ref62 = 1'b0;
    logic        fb62  = 1'b0;
    logic        rst_n = 1'b0;
    logic        rate  = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'd0;
    logic [15:0] pwdata = 16'd0;

    logic        pd;
    logic [3:0]  band;
    logic [3:0]  trim;
    logic        preset_en;
    logic        preset_sel;
    logic        cp_en;
    logic        lock;
    logic        ref_lost;
    logic        rate_sel;
    logic [15:0] prdata;
    logic        pready;
    logic        pslverr;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     unknowns;

    pll_ctrl dut (.*);

    assign outputs = {pd, band, trim, preset_en, preset_sel, cp_en, lock, ref_lost, rate_sel,
                      prdata, pready, pslverr};

    // Clocks, FB62 a quarter period after REF62
    always #8 ref62 = ~ref62;
    initial begin
        #4;
        forever #8 fb62 = ~fb62;
    end

    function automatic string bit_name(input int i);
        if (i == 32) return "pd";
        if (i >= 28) return $sformatf("band[%0d]", i - 28);
        if (i >= 24) return $sformatf("trim[%0d]", i - 24);
        if (i == 23) return "preset_en";
        if (i == 22) return "preset_sel";
        if (i == 21) return "cp_en";
        if (i == 20) return "lock";
        if (i == 19) return "ref_lost";
        if (i == 18) return "rate_sel";
        if (i >= 2)  return $sformatf("prdata[%0d]", i - 2);
        if (i == 1)  return "pready";
        return "pslverr";
    endfunction

    task automatic sample(input string label);
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) $display("unknown %s %s", bit_name(i), label);
                unknown[i] = 1'b1;
            end
    endtask

    task automatic apb_read(input logic [3:0] address);
        @(negedge ref62);
        psel  = 1'b1;
        paddr = address;
        #1 sample($sformatf("in the setup phase of a read of %0d", address));
        @(negedge ref62);
        penable = 1'b1;
        #1 sample($sformatf("in the access phase of a read of %0d", address));
        @(negedge ref62);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin

        // Reset held with every input driven
        repeat (4) @(posedge ref62);
        #1 sample("in reset");

        // Release between clock edges
        @(negedge ref62);
        rst_n = 1'b1;
        #1 sample("at release");
        repeat (8) @(posedge ref62);
        #1 sample("8 cycles after release");

        // Every register address
        for (int address = 0; address < 16; address++)
            apb_read(4'(address));
        repeat (4) @(posedge ref62);
        #1 sample("after the reads");

        unknowns = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknowns += int'(unknown[i]);
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "outputs left unknown after reset");
        $finish;
    end

endmodule
