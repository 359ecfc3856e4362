// Reset test of pukari_cal

`timescale 1ns / 1ps

module reset_tb;

    localparam int PERIOD = 100;
    localparam int RESET_CYCLES = 5;
    localparam int RELEASE_CYCLES = 5;

    logic clk = 1'b0;
    logic rst_n;
    logic comp = 1'b0;
    logic [5:0] thr_set = 6'b101100;
    logic [5:0] trim;
    logic half;
    logic quarter;
    logic [5:0] thr;
    logic cal;
    logic done;
    logic at_limit;
    logic bypass;

    pukari_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .comp    (comp),
        .thr_set (thr_set),
        .trim    (trim),
        .half    (half),
        .quarter (quarter),
        .thr     (thr),
        .cal     (cal),
        .done    (done),
        .at_limit(at_limit),
        .bypass  (bypass)
    );

    always #(PERIOD / 2) clk = ~clk;

    // list and count the output bits that are x or z
    task automatic report(input string phase);
        logic [17:0] outputs;
        string names [18];
        int unknown = 0;
        outputs = {bypass, quarter, at_limit, done, cal, thr, half, trim};
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            names[bit_index] = $sformatf("trim[%0d]", bit_index);
            names[bit_index + 7] = $sformatf("thr[%0d]", bit_index);
        end
        names[6] = "half";
        names[13] = "cal";
        names[14] = "done";
        names[15] = "at_limit";
        names[16] = "quarter";
        names[17] = "bypass";
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                $display("unknown %s %s", phase, names[bit_index]);
                unknown++;
            end
        end
        $display("%s_unknown = %0d", phase, unknown);
    endtask

    initial begin
        // hold reset over a few clock edges
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        #(PERIOD / 4);
        report("during_reset");

        // release between edges, then let the synchroniser pass it
        rst_n = 1'b1;
        repeat (RELEASE_CYCLES) @(posedge clk);
        #(PERIOD / 4);
        report("after_release");
        $finish;
    end

endmodule
