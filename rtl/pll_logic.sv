// Loop logic: register port, sequencer, calibration, lock detection and the loop datapath.
module pll_logic #(
    parameter int CONTROL           = 5'b01010,
    parameter int PRESET_BAND       = 16,
    parameter int PRESET_FINE       = 2048,
    parameter int PRESET_SET_CODE   = 3024,
    parameter int PRESET_KP_ACQUIRE = 0,
    parameter int PRESET_KI_ACQUIRE = 0,
    parameter int PRESET_KP_TRACK   = 0,
    parameter int PRESET_KI_TRACK   = 0,
    parameter int DIV_TRIM          = 0,
    parameter int ALPHA_ACQUIRE     = 11141,
    parameter int RHO_ACQUIRE       = 1894,
    parameter int ALPHA_TRACK       = 4443,
    parameter int RHO_TRACK         = 6427,
    parameter int BIAS_WAIT         = 40
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [4:0]  d1,
    input  logic [2:0]  c2,
    input  logic [8:0]  p2,
    input  logic        t2,
    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic [4:0]  coarse,
    output logic [63:0] fine,
    output logic        dco_en,
    output logic        tdc_en,
    output logic        force_hi,
    output logic        force_lo,
    output logic        div_hold,
    output logic [4:0]  div_trim,
    output logic        lock
);

    // RESET RELEASE
    // The control blocks leave reset on the same REF edge as the datapath, the second after
    // rst_n rises, each with its own copy of the released reset.
    logic [3:0] control_reset_n;   // registers, calibration, lock detection, sequencer

    pll_reset_release #(.COPIES(4)) release_reset (.clk, .rst_n, .reset_n(control_reset_n));

    // REGISTERS
    logic [4:0]  control, preset_band, trim_start;
    logic [11:0] preset_fine;
    logic [13:0] preset_set_code;
    logic [17:0] preset_kp_acquire, preset_ki_acquire, preset_kp_track, preset_ki_track;
    logic [15:0] alpha_acquire, rho_acquire, alpha_track, rho_track;

    logic        apply, valid, calibrating, failed;
    logic [5:0]  flag_set;
    logic [2:0]  state;
    logic [4:0]  kept_band, kept_count;
    logic [11:0] kept_code, kept_band_step;
    logic [13:0] kept_set_code, kept_gain;
    logic [17:0] kept_kp_acquire, kept_ki_acquire, kept_kp_track, kept_ki_track;

    pll_registers #(
        .CONTROL(CONTROL), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
        .PRESET_SET_CODE(PRESET_SET_CODE), .PRESET_KP_ACQUIRE(PRESET_KP_ACQUIRE),
        .PRESET_KI_ACQUIRE(PRESET_KI_ACQUIRE), .PRESET_KP_TRACK(PRESET_KP_TRACK),
        .PRESET_KI_TRACK(PRESET_KI_TRACK), .DIV_TRIM(DIV_TRIM), .ALPHA_ACQUIRE(ALPHA_ACQUIRE),
        .RHO_ACQUIRE(RHO_ACQUIRE), .ALPHA_TRACK(ALPHA_TRACK), .RHO_TRACK(RHO_TRACK)
    ) registers (
        .clk, .rst_n(control_reset_n[0]), .reg_write, .reg_address, .reg_wdata, .reg_rdata, .apply, .flag_set,
        .status_lock(lock), .status_valid(valid), .status_calibrating(calibrating), .status_failed(failed),
        .status_state(state), .kept_band, .kept_code, .kept_count, .kept_set_code, .kept_gain,
        .kept_band_step, .kept_kp_acquire, .kept_ki_acquire, .kept_kp_track, .kept_ki_track,
        .control, .preset_band, .preset_fine, .preset_set_code, .preset_kp_acquire, .preset_ki_acquire,
        .preset_kp_track, .preset_ki_track, .div_trim(trim_start), .alpha_acquire, .rho_acquire,
        .alpha_track, .rho_track
    );

    // DATAPATH
    logic        listen, use_poles, tracking, run, integrate, load, modulate;
    logic [13:0] set_code;
    logic [17:0] kp_terms, ki_terms;
    logic [11:0] load_code, code, integ_code;
    logic [9:0]  dout;
    logic        dout_valid, error_valid, pole2_valid, integ_rail_high, integ_rail_low, flagged;
    logic signed [15:0] error, pole2;

    pll_datapath datapath (
        .clk, .rst_n, .d1, .c2, .p2, .t2, .listen, .set_code, .use_poles, .tracking, .kp_terms, .ki_terms,
        .run, .integrate, .load, .load_code, .modulate, .dout, .dout_valid, .error, .error_valid, .pole2,
        .pole2_valid, .code, .integ_code, .integ_rail_high, .integ_rail_low, .flagged, .fine
    );

    // CALIBRATION
    logic        cal_start, cal_from_gain, cal_abort;
    logic        cal_busy, cal_done, cal_failed, cal_force_lo, cal_force_hi, cal_div_hold, cal_load;
    logic [3:0]  cal_fail;
    logic [4:0]  cal_div_trim, cal_band, cal_count, force_count;
    logic [11:0] cal_load_code, cal_preset, cal_band_step, force_band_step;
    logic [13:0] cal_set_code, cal_gain, force_gain;
    logic [17:0] cal_kp_acquire, cal_ki_acquire, cal_kp_track, cal_ki_track;
    logic [17:0] force_kp_acquire, force_ki_acquire, force_kp_track, force_ki_track;

    pll_calibration calibration (
        .clk, .rst_n(control_reset_n[1]), .start(cal_start), .abort(cal_abort), .from_gain(cal_from_gain), .band_in(coarse),
        .set_code_in(set_code), .gain_in(force_gain), .band_step_in(force_band_step), .count_start(trim_start),
        .count_kept(force_count), .alpha_acquire, .rho_acquire, .alpha_track, .rho_track, .dout, .dout_valid,
        .busy(cal_busy), .done(cal_done), .failed(cal_failed), .fail(cal_fail), .force_lo(cal_force_lo),
        .force_hi(cal_force_hi), .div_hold(cal_div_hold), .div_trim(cal_div_trim), .band(cal_band),
        .load(cal_load), .load_code(cal_load_code), .set_code(cal_set_code), .gain(cal_gain),
        .preset(cal_preset), .band_step(cal_band_step), .kp_acquire(cal_kp_acquire),
        .ki_acquire(cal_ki_acquire), .kp_track(cal_kp_track), .ki_track(cal_ki_track), .count(cal_count)
    );

    // LOCK DETECTION
    logic detect_clear, settled, steady, lost;
    logic [6:0] quiet;
    logic [2:0] outside;

    pll_lock_detect lock_detect (
        .clk, .rst_n(control_reset_n[2]), .clear(detect_clear), .pole2, .pole2_valid, .quiet, .outside, .settled, .steady, .lost
    );

    // SEQUENCER
    pll_sequencer #(.PRESET_BAND(PRESET_BAND), .BIAS_WAIT(BIAS_WAIT)) sequencer (
        .clk, .rst_n(control_reset_n[3]), .standby, .control, .preset_band, .preset_fine, .preset_set_code, .preset_kp_acquire,
        .preset_ki_acquire, .preset_kp_track, .preset_ki_track, .trim_start, .cal_done, .cal_failed, .cal_fail,
        .cal_force_lo, .cal_force_hi, .cal_div_hold, .cal_div_trim, .cal_band, .cal_load, .cal_load_code,
        .cal_set_code, .cal_gain, .cal_band_step, .cal_kp_acquire, .cal_ki_acquire, .cal_kp_track,
        .cal_ki_track, .cal_count, .settled, .steady, .lost, .integ_code, .integ_rail_high, .integ_rail_low,
        .dout, .dout_valid, .dco_en, .tdc_en, .force_lo, .force_hi, .div_hold, .div_trim, .coarse, .lock,
        .listen, .set_code, .use_poles, .tracking, .kp_terms, .ki_terms, .run, .integrate, .load, .load_code,
        .modulate, .cal_start, .cal_from_gain, .cal_abort, .detect_clear, .apply, .flag_set, .state, .valid,
        .calibrating, .failed, .force_gain, .force_kp_acquire, .force_ki_acquire, .force_kp_track,
        .force_ki_track, .force_count, .force_band_step, .kept_band, .kept_code, .kept_set_code, .kept_gain,
        .kept_kp_acquire, .kept_ki_acquire, .kept_kp_track, .kept_ki_track, .kept_count, .kept_band_step
    );

endmodule
