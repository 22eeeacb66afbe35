// -----------------------------------------------------------------------------
// lavref.sv   timed real-number model of the lavref macro
// -----------------------------------------------------------------------------
// Settled output, with dT = temperature - temp_ref and dV = VDD - vdd_ref
//   Vf  = vref_0 + vref_t1 dT + vref_t2 dT^2 + vref_line dV
//   Ion = idd_0  + idd_t1  dT + idd_t2  dT^2 + idd_line  dV
//
// Wake-up, with t the time since EN rose and t_k = delay + knee Vf / slew
//   t < delay          VREF = 0                                  IDD = idd_kick
//   delay <= t < t_k   VREF = slew (t - delay)                   IDD = idd_slew
//   t >= t_k           VREF = Vf + (knee - 1) Vf e^-(t-t_k)/tau
//                      IDD  = Ion + idd_excess e^-(t-t_k)/tau
// A knee over 1 is an overshoot that decays back to Vf. VREF is last within
// 1% of Vf at t_k + tau ln(|knee - 1| / 0.01) when |knee - 1| > 0.01, and at
// delay + 0.99 Vf / slew otherwise.
//
// Power-down: with EN low VREF is clamped to VSS and IDD = idd_off.
//
// Parameters (SI units), fitted by benches/model.tcl from transistor runs of
// the whole macro at one corner
//   temp_ref, vdd_ref         corner temperature (C) and supply (V)
//   vref_0, vref_t1, vref_t2  quadratic least-squares fit of .dc temp 0 to 70 C
//   vref_line                 slope of a straight fit of .dc VDD 1.62 to 1.98 V
//   idd_0 ... idd_line        the same fits of the supply current
//   slew                      IO2 on the 2 pF load, the slope between the first
//                             crossings of 30% and 70% of the final value,
//                             both levels scaled down to keep the upper one
//                             under 0.9 knee
//   delay                     start-up kick, from EN crossing ven/2 to the
//                             slew line extrapolated back to VREF = 0
//   tau                       log-linear fit of |VREF - final|, resampled at
//                             50 even steps, over the last approach: from its
//                             last fall through 2% (or its peak after the last
//                             change of sign, if lower) to its last fall
//                             through 0.5%
//   knee                      least squares of this model's VREF against the
//                             record over the last approach, with delay, slew
//                             and tau as above, scanned over 0.2 to 1.5 and
//                             refined by golden sections. Of two knees that
//                             fit there, the one that fits better from the
//                             start of the slew line is taken.
//   idd_kick, idd_slew        mean supply current over the delay and the slew
//   idd_excess                charge drawn above the final current after the
//                             knee, divided by tau, so that the model draws
//                             the same charge over the wake-up
//   idd_off                   mean supply current 500 to 600 us after EN fell
//
// The file named by +params=FILE holds one "name value" line a parameter,
// with # comments. A missing file, a garbled line, an unknown or repeated
// name and a missing parameter stop the simulation.

`timescale 1ns / 1ps

module lavref (
    input  logic EN,
    input  real  VDD,
    input  real  temperature,
    output real  VREF,
    output real  IDD
);

    localparam real UPDATE_NS = 50.0;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    real temp_ref, vdd_ref;
    real vref_0, vref_t1, vref_t2, vref_line;
    real idd_0, idd_t1, idd_t2, idd_line;
    real idd_off, idd_kick, idd_slew, idd_excess;
    real delay, slew, knee, tau;

    string names [18] = '{
        "temp_ref", "vdd_ref",
        "vref_0", "vref_t1", "vref_t2", "vref_line",
        "idd_0", "idd_t1", "idd_t2", "idd_line",
        "idd_off", "idd_kick", "idd_slew", "idd_excess",
        "delay", "slew", "knee", "tau"
    };

    function automatic bit assign_parameter(string name, real value);
        case (name)
            "temp_ref":   temp_ref   = value;
            "vdd_ref":    vdd_ref    = value;
            "vref_0":     vref_0     = value;
            "vref_t1":    vref_t1    = value;
            "vref_t2":    vref_t2    = value;
            "vref_line":  vref_line  = value;
            "idd_0":      idd_0      = value;
            "idd_t1":     idd_t1     = value;
            "idd_t2":     idd_t2     = value;
            "idd_line":   idd_line   = value;
            "idd_off":    idd_off    = value;
            "idd_kick":   idd_kick   = value;
            "idd_slew":   idd_slew   = value;
            "idd_excess": idd_excess = value;
            "delay":      delay      = value;
            "slew":       slew       = value;
            "knee":       knee       = value;
            "tau":        tau        = value;
            default:      return 1'b0;
        endcase
        return 1'b1;
    endfunction

    function automatic bit blank(string line);
        for (int index = 0; index < line.len(); index++) begin
            if (line[index] == "#") return 1'b1;
            if (line[index] != " " && line[index] != "\t" && line[index] != "\n"
                && line[index] != "\r") return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic bit numeric(string token);
        if (token.len() == 0) return 1'b0;
        for (int index = 0; index < token.len(); index++)
            if (!(token[index] inside {"0", "1", "2", "3", "4", "5", "6", "7", "8", "9",
                                      "+", "-", ".", "e", "E"})) return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_parameters();
        string path, line, name, token, rest;
        int    file, line_number;
        real   value;
        bit    seen [string];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "lavref: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lavref: cannot open the parameter file %s", path);

        // $sscanf gives -1 in this simulator when the text ends before the last
        // conversion, so the fields are counted by tokens first.
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (blank(line)) continue;
            rest = "";
            if ($sscanf(line, "%s %s %s", name, token, rest) == 3)
                $fatal(1, "lavref: %s line %0d is garbled, text after the value: %s",
                       path, line_number, rest);
            if (!numeric(token) || $sscanf(token, "%g", value) != 1)
                $fatal(1, "lavref: %s line %0d is garbled: %s", path, line_number, line);
            if (value != value || value - value != 0.0)
                $fatal(1, "lavref: %s line %0d is not a finite number", path, line_number);
            if (seen.exists(name))
                $fatal(1, "lavref: %s line %0d repeats %s", path, line_number, name);
            if (!assign_parameter(name, value))
                $fatal(1, "lavref: %s line %0d names no parameter: %s", path, line_number, name);
            seen[name] = 1'b1;
        end
        $fclose(file);

        foreach (names[index])
            if (!seen.exists(names[index]))
                $fatal(1, "lavref: %s lacks the parameter %s", path, names[index]);
        if (delay < 0.0 || slew <= 0.0 || tau <= 0.0 || knee <= 0.0)
            $fatal(1, "lavref: %s needs delay >= 0 and slew, tau and knee over 0", path);
    endtask

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    function automatic real settled_vref(real supply, real celsius);
        real dt = celsius - temp_ref;
        return vref_0 + vref_t1 * dt + vref_t2 * dt * dt + vref_line * (supply - vdd_ref);
    endfunction

    function automatic real settled_idd(real supply, real celsius);
        real dt = celsius - temp_ref;
        return idd_0 + idd_t1 * dt + idd_t2 * dt * dt + idd_line * (supply - vdd_ref);
    endfunction

    // -------------------------------------------------------------------------
    // Wake-up and power-down
    // -------------------------------------------------------------------------

    real rise_time;

    task automatic evaluate();
        real final_vref, knee_time, elapsed;

        if (!EN) begin
            VREF = 0.0;
            IDD  = idd_off;
            return;
        end

        final_vref = settled_vref(VDD, temperature);
        knee_time  = delay + knee * final_vref / slew;
        elapsed    = ($realtime - rise_time) * 1e-9;

        if (elapsed < delay) begin
            VREF = 0.0;
            IDD  = idd_kick;
        end else if (elapsed < knee_time) begin
            VREF = slew * (elapsed - delay);
            IDD  = idd_slew;
        end else begin
            VREF = final_vref + (knee - 1.0) * final_vref * $exp(-(elapsed - knee_time) / tau);
            IDD  = settled_idd(VDD, temperature)
                 + idd_excess * $exp(-(elapsed - knee_time) / tau);
        end
    endtask

    initial begin
        read_parameters();
        forever begin
            evaluate();
            #(UPDATE_NS);
        end
    end

    always @(EN) begin
        if (EN) rise_time = $realtime;
        evaluate();
    end

endmodule
