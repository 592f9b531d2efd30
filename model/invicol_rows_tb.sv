// ----------------------------------------------------------------------------
// invicol_rows_tb.sv  Row sequencer around the channel model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module invicol_rows_tb;

    // Row of 5 us, as the transistor benches clock it
    localparam real ROW_NS        = 5000.0;
    localparam real RESET_END_NS  = 1000.0;
    localparam real SHR_START_NS  = 1200.0;
    localparam real SHR_END_NS    = 1700.0;
    localparam real ADDRESS_NS    = 1800.0;
    localparam real SHS_END_NS    = 3800.0;
    localparam real ROW_END_NS    = 4000.0;
    localparam real READ_NS       = 4900.0;
    localparam real TRACE_NS      = 5.0;

    real        q0, q1, q2, q3;
    logic [3:0] row;
    logic       rst, bin, bin2, shr, shs, probe;
    real        out, moved, vr, vs;

    string  rows_file, out_file, trace_file;
    integer rows_fd, out_fd, trace_fd, fields, count;
    integer mask, range_code;
    real    charge [4];

    invicol_channel #(
`include "params.svh"
    ) dut (
        .q0(q0), .q1(q1), .q2(q2), .q3(q3), .row(row), .rst(rst), .bin(bin),
        .bin2(bin2), .shr(shr), .shs(shs), .probe(probe), .out(out), .moved(moved), .vr(vr), .vs(vs)
    );

    initial begin
        if (!$value$plusargs("rows=%s", rows_file)) $fatal(1, "no +rows=FILE");
        if (!$value$plusargs("out=%s", out_file))   $fatal(1, "no +out=FILE");
        rows_fd = $fopen(rows_file, "r");
        if (rows_fd == 0) $fatal(1, "cannot read %s", rows_file);
        out_fd = $fopen(out_file, "w");
        if (out_fd == 0) $fatal(1, "cannot write %s", out_file);
        trace_fd = 0;
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace_fd = $fopen(trace_file, "w");
            if (trace_fd == 0) $fatal(1, "cannot write %s", trace_file);
        end

        q0 = 0.0;
        q1 = 0.0;
        q2 = 0.0;
        q3 = 0.0;
        row = 4'b0;
        rst = 1'b1;
        bin = 1'b0;
        bin2 = 1'b0;
        shr = 1'b0;
        shs = 1'b0;
        probe = 1'b0;
        count = 0;

        // One line a row: mask of addressed rows (hex), range as the pins
        // bin2 and bin (0 high gain, 1 binning, 2 middle), four charges in C
        while (!$feof(rows_fd)) begin
            fields = $fscanf(rows_fd, "%h %d %e %e %e %e\n", mask, range_code,
                             charge[0], charge[1], charge[2], charge[3]);
            if (fields == -1) break;
            if (fields != 6) $fatal(1, "%s row %0d: %0d fields, 6 needed", rows_file, count, fields);
            if (range_code < 0 || range_code > 2)
                $fatal(1, "%s row %0d: no range %0d", rows_file, count, range_code);
            if (range_code == 1 && mask != 'hf)
                $fatal(1, "%s row %0d: binning reads all four rows", rows_file, count);
            if (range_code == 2 && mask != 'h3)
                $fatal(1, "%s row %0d: the middle range reads rows 0 and 1", rows_file, count);

            // Reset, range and charges
            rst  = 1'b1;
            bin  = range_code[0];
            bin2 = range_code[1];
            q0   = charge[0];
            q1   = charge[1];
            q2   = charge[2];
            q3   = charge[3];
            #(RESET_END_NS) rst = 1'b0;
            #(SHR_START_NS - RESET_END_NS) shr = 1'b1;
            #(SHR_END_NS - SHR_START_NS) shr = 1'b0;

            // Transfer and signal sample
            #(ADDRESS_NS - SHR_END_NS - TRACE_NS);
            if (trace_fd != 0) begin
                probe = 1'b1;
                #0 $fwrite(trace_fd, "%0d %.6f %.9e\n", count, $realtime, out);
                probe = 1'b0;
            end
            #(TRACE_NS);
            shs = 1'b1;
            row = mask[3:0];
            if (trace_fd != 0) begin
                // Amplifier output from 5 ns before the address edge, every
                // 5 ns until the signal sample ends
                repeat ($rtoi((SHS_END_NS - ADDRESS_NS) / TRACE_NS)) begin
                    #(TRACE_NS) probe = 1'b1;
                    #0 $fwrite(trace_fd, "%0d %.6f %.9e\n", count, $realtime, out);
                    probe = 1'b0;
                end
                shs = 1'b0;
            end else begin
                #(SHS_END_NS - ADDRESS_NS) shs = 1'b0;
            end
            #(ROW_END_NS - SHS_END_NS) row = 4'b0;

            // ADC window
            #(READ_NS - ROW_END_NS);
            $fwrite(out_fd, "%0d %.9e %.9e %.9e\n", count, vr, vs, moved);
            #(ROW_NS - READ_NS);
            count++;
        end

        $fclose(out_fd);
        if (trace_fd != 0) $fclose(trace_fd);
        $display("rows = %0d", count);
        $finish;
    end

endmodule
