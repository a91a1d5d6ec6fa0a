`timescale 1ps / 1fs

// Real-number model of the Theta-Comb generator. A rising trigger edge fires each tap after its tap
// delay, and the tap's current is its code's group weights times one unit pulse. The output pole
// filters that current, and the termination and the line loss scale it into the far-end voltage, so
// far_mv = -line_gain * r_out * sum over taps of W(code) * pole(unit)(t - tap delay - line delay).
// With ring_en high and trig low the line closes into a ring whose period is 2 (4 + k) stage delays.
module tc_model (
    input  logic       trig,
    input  logic       ring_en,
    input  logic [5:0] code1,
    input  logic [5:0] code2,
    input  logic [5:0] code3,
    input  logic [5:0] code4,
    output logic       ring_out,
    output real        far_mv
);

    localparam int MAX_SAMPLES = 4096;
    localparam int MAX_FIRES = 16;

    // Parameters
    // Rough typical values stand until load() reads a parameter file, and serve logic testbenches only.
    real tap_ps [1:4];
    real weight [0:5];
    real ring_period_ps;
    real r_out_ohm;
    real line_gain;
    real line_ps;
    real pole_ps;
    real step_ps;
    int  unit_samples;
    real unit_ua [0:MAX_SAMPLES-1];

    // unit pulse through the pole, at the far end, in mV
    real response_mv [0:MAX_SAMPLES-1];

    initial begin
        tap_ps[1] = 160.0;
        tap_ps[2] = 308.0;
        tap_ps[3] = 456.0;
        tap_ps[4] = 604.0;
        for (int g = 0; g < 6; g++) weight[g] = 2.0 ** g;
        ring_period_ps = 1707.0;
        r_out_ohm = 25.0;
        line_gain = 0.944;
        line_ps = 100.0;
        pole_ps = 35.0;
        step_ps = 1.0;
        unit_samples = 0;
        far_mv = 0.0;
        ring_out = 1'b0;
        if ($test$plusargs("tc_params")) begin
            string path;
            void'($value$plusargs("tc_params=%s", path));
            load(path);
        end
        shape();
    end

    // Parameter file
    // One "name value..." line each; unit_ua gives its sample count and step before its samples.
    task load(input string path);
        int fd;
        string name;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("tc_model: cannot open %s", path);
            $fatal(1);
        end
        while ($fscanf(fd, "%s", name) == 1) begin
            if (name == "tap_ps")              for (int k = 1; k <= 4; k++) read_real(fd, name, tap_ps[k]);
            else if (name == "weight")         for (int g = 0; g < 6; g++) read_real(fd, name, weight[g]);
            else if (name == "ring_period_ps") read_real(fd, name, ring_period_ps);
            else if (name == "r_out_ohm")      read_real(fd, name, r_out_ohm);
            else if (name == "line_gain")      read_real(fd, name, line_gain);
            else if (name == "line_ps")        read_real(fd, name, line_ps);
            else if (name == "pole_ps")        read_real(fd, name, pole_ps);
            else if (name == "unit_ua") begin
                if ($fscanf(fd, "%d %f", unit_samples, step_ps) != 2 || unit_samples < 2
                    || unit_samples > MAX_SAMPLES || step_ps <= 0.0) begin
                    $display("tc_model: bad unit_ua header in %s", path);
                    $fatal(1);
                end
                for (int n = 0; n < unit_samples; n++) read_real(fd, name, unit_ua[n]);
            end else begin
                $display("tc_model: unknown parameter %s in %s", name, path);
                $fatal(1);
            end
        end
        $fclose(fd);
        if (unit_samples == 0) begin
            $display("tc_model: %s has no unit pulse", path);
            $fatal(1);
        end
    endtask

    task read_real(input int fd, input string name, output real value);
        if ($fscanf(fd, "%f", value) != 1) begin
            $display("tc_model: short or garbled value of %s", name);
            $fatal(1);
        end
    endtask

    // Unit response
    // The pole is an exact one-pole step on the sampled current. Without a parameter file the unit
    // pulse is a 150 ps raised cosine of 47.6 uA, the unit current.
    task automatic shape();
        real alpha;
        real filtered;
        if (unit_samples == 0) begin
            unit_samples = 600;
            for (int n = 0; n < unit_samples; n++)
                unit_ua[n] = (n < 150) ? 47.6 * 0.5 * (1.0 - $cos(2.0 * 3.14159265358979 * n / 150.0)) : 0.0;
        end
        alpha = 1.0 - $exp(-step_ps / pole_ps);
        filtered = 0.0;
        for (int n = 0; n < unit_samples; n++) begin
            filtered = filtered + alpha * (unit_ua[n] - filtered);
            response_mv[n] = -line_gain * r_out_ohm * filtered * 1e-3;
        end
    endtask

    function automatic real code_weight(input logic [5:0] code);
        real sum = 0.0;
        for (int g = 0; g < 6; g++) if (code[g]) sum += weight[g];
        return sum;
    endfunction

    function automatic real response_at(input real age_ps);
        real position;
        int n;
        position = age_ps / step_ps;
        n = $rtoi(position);
        if (age_ps < 0.0 || n >= unit_samples - 1) return 0.0;
        return response_mv[n] + (position - n) * (response_mv[n + 1] - response_mv[n]);
    endfunction

    // Fired pulses
    // Each trigger edge books four pulses with the codes present at the edge.
    real fire_ps [0:MAX_FIRES-1];
    real fire_weight [0:MAX_FIRES-1];
    int  next_fire = 0;
    real busy_until_ps = 0.0;
    event fired;

    initial for (int f = 0; f < MAX_FIRES; f++) fire_weight[f] = 0.0;

    always @(posedge trig) begin
        real last_ps;
        last_ps = 0.0;
        for (int k = 1; k <= 4; k++) begin
            fire_ps[next_fire] = $realtime + tap_ps[k] + line_ps;
            fire_weight[next_fire] = code_weight(k == 1 ? code1 : k == 2 ? code2 : k == 3 ? code3 : code4);
            if (tap_ps[k] > last_ps) last_ps = tap_ps[k];
            next_fire = (next_fire + 1) % MAX_FIRES;
        end
        busy_until_ps = $realtime + last_ps + line_ps + unit_samples * step_ps;
        -> fired;
    end

    // Far-end voltage
    // It is stepped only while a pulse is in flight, so that long ring-mode runs stay cheap.
    always begin
        real sum;
        if ($realtime >= busy_until_ps) begin
            far_mv = 0.0;
            @(fired);
        end
        #(step_ps);
        sum = 0.0;
        for (int f = 0; f < MAX_FIRES; f++)
            if (fire_weight[f] != 0.0) sum += fire_weight[f] * response_at($realtime - fire_ps[f]);
        far_mv = sum;
    end

    // Ring mode
    // The ring starts one half period after ring_en rises and stops low when it falls.
    always begin
        wait (ring_en && !trig);
        #(ring_period_ps / 2.0);
        while (ring_en) begin
            ring_out = !ring_out;
            #(ring_period_ps / 2.0);
        end
        ring_out = 1'b0;
    end

endmodule
