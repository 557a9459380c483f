// Reset testbench of jtp_trim_reg: no output may be X or Z after reset
`timescale 1ns/1ps

module jtp_trim_reg_reset_tb;

    logic idle_done;
    logic clocked_done;
    int   idle_checks;
    int   clocked_checks;
    int   idle_unknown;
    int   clocked_unknown;

    jtp_trim_reg_reset_case #(.TOGGLING(0), .SEED(11)) idle_case (
        .done(idle_done), .checks(idle_checks), .unknown(idle_unknown)
    );
    jtp_trim_reg_reset_case #(.TOGGLING(1), .SEED(12)) clocked_case (
        .done(clocked_done), .checks(clocked_checks), .unknown(clocked_unknown)
    );

    initial begin
        wait (idle_done === 1'b1 && clocked_done === 1'b1);
        $display("checks = %0d", idle_checks + clocked_checks);
        if (idle_checks == 0 || clocked_checks == 0) begin
            $display("a reset case ran no check, counted as one unknown output");
            $display("unknown_outputs = %0d", idle_unknown + clocked_unknown + 1);
        end else begin
            $display("unknown_outputs = %0d", idle_unknown + clocked_unknown);
        end
        $finish;
    end

endmodule

// One register from power-up, reset with sclk idle low or toggling at 10 MHz
module jtp_trim_reg_reset_case #(
    parameter bit TOGGLING = 0,
    parameter int SEED = 1
) (
    output logic done,
    output int   checks,
    output int   unknown
);

    logic       sclk;
    logic       sdi;
    logic       sle;
    logic       rst_n;
    logic       sdo;
    logic [4:0] trim;
    logic       en;
    logic       low;
    logic       clock_on = 1'b0;
    integer     seed = SEED;

    jtp_trim_reg dut (
        .sclk(sclk), .sdi(sdi), .sle(sle), .rst_n(rst_n),
        .sdo(sdo), .trim(trim), .en(en), .low(low)
    );

    initial begin
        wait (clock_on);
        forever begin
            #50 sclk = 1'b1;
            #50 sclk = 1'b0;
        end
    end

    task automatic check(string moment);
        logic [7:0] outputs;
        int count;
        outputs = {sdo, en, low, trim};
        count = 0;
        for (int index = 0; index < 8; index++)
            if ($isunknown(outputs[index]))
                count++;
        checks++;
        unknown += count;
        if (count > 0)
            $display("%m %s at %0t ns: sdo %b en %b low %b trim %b", moment, $time, sdo, en, low, trim);
    endtask

    // Reset falls at a random time, and rises in the low phase of a toggling
    // sclk, 30 ns before its rising edge, so the check after release precedes any shift.
    task automatic reset_register();
        #({$random(seed)} % 100000 / 1000.0) rst_n = 1'b0;
        #1 check("in reset");
        repeat (4) begin
            if (TOGGLING)
                @(posedge sclk) #5;
            else
                #100;
            check("in reset");
        end
        if (TOGGLING)
            @(negedge sclk) #20;
        else
            #20;
        rst_n = 1'b1;
        #10 check("after release");
    endtask

    initial begin
        done = 1'b0;
        checks = 0;
        unknown = 0;

        // from power-up, every input unknown
        sclk = 1'bx;
        sdi = 1'bx;
        sle = 1'bx;
        rst_n = 1'bx;
        #30;
        if (TOGGLING)
            clock_on = 1'b1;
        else
            sclk = 1'b0;
        reset_register();

        // from a random word, with sdi and sle unknown again during reset
        if (!TOGGLING) begin
            repeat (20) begin
                sdi = $random(seed) & 1;
                sle = ($random(seed) & 3) == 0;
                #50 sclk = 1'b1;
                #50 sclk = 1'b0;
            end
        end else begin
            repeat (20) begin
                @(negedge sclk);
                sdi = $random(seed) & 1;
                sle = ($random(seed) & 3) == 0;
            end
            @(negedge sclk);
        end
        sdi = 1'bx;
        sle = 1'bx;
        reset_register();

        done = 1'b1;
    end

endmodule
