// LNA model bench: IIP3, gain and noise figure
`timescale 1ns / 1fs

module lna_model_tb;
  localparam int STDERR = 32'h8000_0002;
  localparam real FS_HZ = 640e6;           // envelope sample rate
  localparam real HALF_NS = 0.5e9 / FS_HZ; // half a sample period, ns
  localparam int PERIOD = 128;             // samples in one period of the 5 MHz tone offset
  localparam int N_TONE = 10 * PERIOD;     // samples in a tone run: whole periods of every tone
  localparam int N_NOISE = 1 << 18;        // noise samples: power to 0.2 % (1 sigma), nf_db to 0.01 dB
  localparam real TWO_TONE_BACKOFF_DB = 40.0;  // two-tone level under the closed-form IIP3; compression moves iip3_dbm < 0.002 dB
  localparam real TONE_BACKOFF_DB = 60.0;      // single-tone level under the closed-form IIP3
  localparam real SWEEP_FROM_DB = 40.0;    // sweep from this far under the closed-form IIP3 ...
  localparam real SWEEP_TO_DB = 10.0;      // ... to this far under it, in 1 dB steps
  localparam int SWEEP_MAX = 64;
  localparam real K_B = 1.380649e-23;      // Boltzmann constant, J/K
  localparam real T0_K = 290.0;            // noise-figure reference temperature
  localparam real TWO_PI = 6.283185307179586;

  logic clk = 0;
  logic noise_en = 0;
  real emf_i = 0.0, emf_q = 0.0;
  real pin_i, pin_q, out_i, out_q;

  lna_model #(.FS_HZ(FS_HZ)) dut (.*);

  // DFT of pin and out at the 5 MHz bins -3 to +3 (-15 to +15 MHz), as complex peak phasors
  real pin_re[-3:3], pin_im[-3:3], out_re[-3:3], out_im[-3:3];

  function automatic void fail(string what);
    $fdisplay(STDERR, "error: %s", what);
    $fatal(1, "lna_model_tb: no figures");
  endfunction

  function automatic real db20(real magnitude);
    return 20.0 * $log10(magnitude);
  endfunction

  // Available power of a source EMF of peak e from rs_ohm, dBm: P = |E|^2 / (8 rs)
  function automatic real dbm(real e);
    return 10.0 * $log10(e * e / (8.0 * dut.rs_ohm) / 1e-3);
  endfunction

  // Apply one EMF sample; the model's outputs for it are valid on return
  task automatic sample(real ei, real eq);
    emf_i = ei;
    emf_q = eq;
    #HALF_NS clk = 1;
    #HALF_NS clk = 0;
  endtask

  // Drive a tone of EMF peak a at +5 MHz, and with two set a second at -5 MHz, for N_TONE samples;
  // keep the DFT of pin and out
  task automatic tones(real a, bit two);
    for (int k = -3; k <= 3; k++) begin
      pin_re[k] = 0.0;
      pin_im[k] = 0.0;
      out_re[k] = 0.0;
      out_im[k] = 0.0;
    end
    for (int n = 0; n < N_TONE; n++) begin
      real phase = TWO_PI * (n % PERIOD) / PERIOD;
      // E = a e^(j phase) (+ a e^(-j phase))
      sample(a * $cos(phase) * (two ? 2.0 : 1.0), two ? 0.0 : a * $sin(phase));
      for (int k = -3; k <= 3; k++) begin
        real c = $cos(k * phase), s = $sin(k * phase);
        // X[k] += x[n] e^(-j k phase)
        pin_re[k] += (pin_i * c + pin_q * s) / N_TONE;
        pin_im[k] += (pin_q * c - pin_i * s) / N_TONE;
        out_re[k] += (out_i * c + out_q * s) / N_TONE;
        out_im[k] += (out_q * c - out_i * s) / N_TONE;
      end
    end
  endtask

  // Measure the two-tone figures at per-tone EMF peak a: source dBm, fundamental and lower IM3 as dBV
  task automatic two_tone(real a, output real pin_dbm, output real fund_dbv, output real im3_dbv);
    tones(a, 1);
    pin_dbm = dbm(a);
    fund_dbv = db20($hypot(out_re[-1], out_im[-1]));
    im3_dbv = db20($hypot(out_re[-3], out_im[-3]));
  endtask

  function automatic bit finite(real x);
    return x == x && x - x == 0.0;
  endfunction

  initial begin
    string sweep;
    real hin, a1, a3, e_iip3, p_iip3;
    real pin_dbm, fund_dbv, im3_dbv, iip3_dbm, gain_db, gain_err_db, g_emf, noise, s_in, nf_db;
    real rows[SWEEP_MAX][3];
    int n_rows, fd;
    wait (dut.loaded);
    if (!$value$plusargs("lna_sweep=%s", sweep)) sweep = "";
    else if (sweep == "") fail("+lna_sweep= names no file");
    else if (sweep == dut.path) fail($sformatf("+lna_sweep=%s would overwrite the parameter file", sweep));
    hin = $hypot(dut.hin_re, dut.hin_im);
    a1 = $hypot(dut.a1_re, dut.a1_im);
    a3 = $hypot(dut.a3_re, dut.a3_im);
    if (hin == 0.0) fail($sformatf("%s: keys hin_re, hin_im: hin is zero, no signal reaches the pins", dut.path));
    if (a1 == 0.0) fail($sformatf("%s: keys a1_re, a1_im: a1 is zero, the model has no gain", dut.path));
    if (a3 == 0.0) fail($sformatf("%s: keys a3_re, a3_im: a3 is zero, the model has no third-order intercept", dut.path));

    // Closed-form intercept, which only sets the run's levels: |Vp|^2 = (4/3)|a1/a3|, E = Vp/|hin|
    e_iip3 = $sqrt(4.0 / 3.0 * a1 / a3) / hin;
    p_iip3 = dbm(e_iip3);

    // (a) IIP3 = Pin + (fund - IM3) / 2, all per tone, noise off
    two_tone(e_iip3 * 10.0 ** (-TWO_TONE_BACKOFF_DB / 20.0), pin_dbm, fund_dbv, im3_dbv);
    iip3_dbm = pin_dbm + (fund_dbv - im3_dbv) / 2.0;

    // (b) gain |out/pin| and EMF-to-output gain from a small single tone
    tones(e_iip3 * 10.0 ** (-TONE_BACKOFF_DB / 20.0), 0);
    gain_db = db20($hypot(out_re[1], out_im[1]) / $hypot(pin_re[1], pin_im[1]));
    gain_err_db = gain_db > dut.ac_gain_db ? gain_db - dut.ac_gain_db : dut.ac_gain_db - gain_db;
    g_emf = $hypot(out_re[1], out_im[1]) / (e_iip3 * 10.0 ** (-TONE_BACKOFF_DB / 20.0));

    // (c) noise only: S_out = <|Y|^2> / 2 / FS, referred to the EMF, against the source's 4 k T0 rs
    noise_en = 1;
    noise = 0.0;
    for (int n = 0; n < N_NOISE; n++) begin
      sample(0.0, 0.0);
      noise += out_i * out_i + out_q * out_q;
    end
    noise_en = 0;
    s_in = noise / (2.0 * N_NOISE) / FS_HZ / (g_emf * g_emf);
    nf_db = 10.0 * $log10(1.0 + s_in / (4.0 * K_B * T0_K * dut.rs_ohm));

    // (d) two-tone sweep on whole dBm steps
    n_rows = 0;
    if (sweep != "") begin
      for (real p = $ceil(p_iip3 - SWEEP_FROM_DB); p <= p_iip3 - SWEEP_TO_DB && n_rows < SWEEP_MAX; p += 1.0) begin
        two_tone(e_iip3 * 10.0 ** ((p - p_iip3) / 20.0), rows[n_rows][0], rows[n_rows][1], rows[n_rows][2]);
        n_rows++;
      end
    end

    if (!finite(iip3_dbm) || !finite(gain_db) || !finite(gain_err_db) || !finite(nf_db))
      fail($sformatf("%s: a figure is not finite (iip3_dbm %g, gain_db %g, gain_err_db %g, nf_db %g)",
                     dut.path, iip3_dbm, gain_db, gain_err_db, nf_db));
    for (int k = 0; k < n_rows; k++)
      if (!finite(rows[k][1]) || !finite(rows[k][2]))
        fail($sformatf("%s: the sweep at %.1f dBm is not finite", dut.path, rows[k][0]));
    if (sweep != "") begin
      fd = $fopen(sweep, "w");
      if (fd == 0) fail($sformatf("%s: cannot write the sweep table", sweep));
      for (int k = 0; k < n_rows; k++) $fdisplay(fd, "%.1f %.4f %.4f", rows[k][0], rows[k][1], rows[k][2]);
      $fclose(fd);
    end
    $display("iip3_dbm = %.4f", iip3_dbm);
    $display("gain_db = %.4f", gain_db);
    $display("gain_err_db = %.4f", gain_err_db);
    $display("nf_db = %.4f", nf_db);
    $finish;
  end
endmodule
