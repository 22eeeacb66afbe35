// -----------------------------------------------------------------------------
// lavref_tb.sv   testbench driving the lavref model from plusargs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lavref_tb;

    logic EN = 1'b0;
    real  VDD, temperature, VREF, IDD;

    lavref dut (
        .EN          (EN),
        .VDD         (VDD),
        .temperature (temperature),
        .VREF        (VREF),
        .IDD         (IDD)
    );

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    real   ven          = 1.8;
    real   rise_us      = 20.0;
    real   fall_us      = 0.0;
    real   stop_us      = 1560.0;
    real   sample_ns    = 200.0;
    real   mean_from_us = 0.0;
    string record_path  = "";

    int    record       = 0;
    real   last_row     = -1.0;
    real   charge       = 0.0;
    real   charge_time  = 0.0;

    function automatic real required_real(string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value))
            $fatal(1, "lavref_tb: no +%s=VALUE given", name);
        return value;
    endfunction

    task automatic write_row(real level);
        real now = $realtime;
        if (record == 0 || now <= last_row) return;
        $fwrite(record, " %.9e  %.9e  %.9e  %.9e\n", now * 1e-9, level, VREF, IDD);
        last_row = now;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    initial begin
        VDD         = required_real("vdd");
        temperature = required_real("temp");
        void'($value$plusargs("ven=%g", ven));
        void'($value$plusargs("rise_us=%g", rise_us));
        void'($value$plusargs("fall_us=%g", fall_us));
        void'($value$plusargs("stop_us=%g", stop_us));
        void'($value$plusargs("sample_ns=%g", sample_ns));
        void'($value$plusargs("mean_from_us=%g", mean_from_us));
        if (rise_us <= 0.0 || stop_us <= rise_us || sample_ns <= 0.0
            || (fall_us != 0.0 && fall_us * 1e3 < rise_us * 1e3 + 2.0))
            $fatal(1, "lavref_tb: needs 0 < rise_us < stop_us, fall_us after rise_us, sample_ns > 0");

        if ($value$plusargs("record=%s", record_path)) begin
            record = $fopen(record_path, "w");
            if (record == 0)
                $fatal(1, "lavref_tb: cannot write %s", record_path);
            $fwrite(record, " %-16s %-16s %-16s %-16s\n", "time", "v(en)", "v(vref)", "idd");
        end
    end

    // EN edges
    // Each edge gets two rows 1 ns apart, so that the ven/2 crossing that
    // wake.tcl interpolates sits on the edge and not between samples.
    initial begin
        #(rise_us * 1e3);
        write_row(0.0);
        EN = 1'b1;
        #1;
        write_row(ven);
        if (fall_us != 0.0) begin
            #(fall_us * 1e3 - $realtime);
            write_row(ven);
            EN = 1'b0;
            #1;
            write_row(0.0);
        end
    end

    // -------------------------------------------------------------------------
    // Record and mean supply current
    // -------------------------------------------------------------------------

    initial begin
        #0.001;
        forever begin
            write_row(EN ? ven : 0.0);
            if ($realtime >= mean_from_us * 1e3) begin
                charge      += IDD * sample_ns * 1e-9;
                charge_time += sample_ns * 1e-9;
            end
            if ($realtime + sample_ns > stop_us * 1e3) begin
                if (record != 0) $fclose(record);
                if (charge_time <= 0.0)
                    $fatal(1, "lavref_tb: mean_from_us is after the end of the run");
                $display("idd_mean_na = %.6f", charge / charge_time * 1e9);
                $finish;
            end
            #(sample_ns);
        end
    end

endmodule
