// LNA complex-envelope model
`timescale 1ns / 1fs

module lna_model #(
  parameter string PARAMS = "",     // parameter file; "" reads plusarg +lna_params=FILE
  parameter real   FS_HZ = 640e6,   // envelope sample rate (sets the noise per sample)
  parameter int    SEED = 1         // noise seed; plusarg +lna_seed=N overrides
) (
  input  logic clk,                 // envelope sample clock, FS_HZ
  input  logic noise_en,
  input  real  emf_i, emf_q,        // source EMF envelope (V peak, differential), rs_ohm source
  output real  pin_i, pin_q,        // pin voltage envelope
  output real  out_i, out_q         // output envelope at the mixer load
);
  localparam int STDERR = 32'h8000_0002;
  localparam real TWO_PI = 6.283185307179586;
  localparam real TWO_TO_53 = 9007199254740992.0;

  // Parameters as read from the file (see the model interface)
  string path;                      // the parameter file
  string corner;
  real freq_hz, rs_ohm;
  real hin_re, hin_im, a1_re, a1_im, a3_re, a3_im;
  real en_v_rthz, ac_gain_db;
  bit loaded;                       // set once every key is read and checked

  real sigma;                       // noise EMF per I or Q sample, V
  bit [63:0] state;                 // xorshift64* generator state, never zero

  // ---- parameter file ----
  function automatic void reject(string what);
    $fdisplay(STDERR, "error: %s", what);
    $fatal(1, "lna_model: bad parameter file or plusarg");
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Split a line into blank-separated words
  function automatic void split(string line, ref string words[$]);
    int start = -1;
    words.delete();
    for (int k = 0; k <= line.len(); k++) begin
      if (k == line.len() || is_space(line[k])) begin
        if (start >= 0) words.push_back(line.substr(start, k - 1));
        start = -1;
      end else if (start < 0) begin
        start = k;
      end
    end
  endfunction

  // Accept [+-]digits[.digits][e[+-]digits] (or .digits); nan, inf and hex are refused here
  function automatic bit is_number(string s);
    int k = 0;
    int mantissa = 0;
    if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
    while (k < s.len() && is_digit(s[k])) begin k++; mantissa++; end
    if (k < s.len() && s[k] == ".") begin
      k++;
      while (k < s.len() && is_digit(s[k])) begin k++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (k < s.len() && (s[k] == "e" || s[k] == "E")) begin
      int exponent = 0;
      k++;
      if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
      while (k < s.len() && is_digit(s[k])) begin k++; exponent++; end
      if (exponent == 0) return 0;
    end
    return k == s.len();
  endfunction

  function automatic bit is_count(string s);
    if (s.len() == 0 || s.len() > 9) return 0;
    for (int k = 0; k < s.len(); k++) if (!is_digit(s[k])) return 0;
    return 1;
  endfunction

  function automatic bit is_word(string s);
    if (s.len() == 0) return 0;
    for (int k = 0; k < s.len(); k++)
      if (!(is_digit(s[k]) || (s[k] >= "a" && s[k] <= "z") || (s[k] >= "A" && s[k] <= "Z") || s[k] == "_"))
        return 0;
    return 1;
  endfunction

  // Convert a value; an overflow such as 1e999 reads as infinite and is refused
  function automatic real number(string key, string text);
    real value;
    if (!is_number(text)) reject($sformatf("%s: key %s: value '%s' is not a number", path, key, text));
    value = text.atoreal();
    if (value != value || value - value != 0.0)
      reject($sformatf("%s: key %s: value '%s' is not a finite number", path, key, text));
    return value;
  endfunction

  // Read every key exactly once; refuse a missing, repeated or unknown key and a bad value
  task automatic read_params();
    string keys[$] = '{"corner", "freq_hz", "rs_ohm", "hin_re", "hin_im", "a1_re", "a1_im",
                       "a3_re", "a3_im", "en_v_rthz", "ac_gain_db"};
    string text[string];
    int seen[string];
    string line, words[$];
    int fd, n;
    fd = $fopen(path, "r");
    if (fd == 0) reject($sformatf("%s: cannot read the parameter file", path));
    n = 0;
    while ($fgets(line, fd) != 0) begin
      n++;
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      if (keys.find_first_index(x) with (x == words[0]).size() == 0)
        reject($sformatf("%s: line %0d: unknown key %s", path, n, words[0]));
      if (seen.exists(words[0]))
        reject($sformatf("%s: line %0d: key %s repeated (first on line %0d)", path, n, words[0], seen[words[0]]));
      if (words.size() == 1) reject($sformatf("%s: line %0d: key %s has no value", path, n, words[0]));
      if (words.size() > 2)
        reject($sformatf("%s: line %0d: key %s: text after the value: '%s'", path, n, words[0], words[2]));
      seen[words[0]] = n;
      text[words[0]] = words[1];
    end
    $fclose(fd);
    foreach (keys[k])
      if (!seen.exists(keys[k])) reject($sformatf("%s: missing key %s", path, keys[k]));
    corner = text["corner"];
    if (!is_word(corner)) reject($sformatf("%s: key corner: value '%s' is not a word", path, corner));
    freq_hz = number("freq_hz", text["freq_hz"]);
    rs_ohm = number("rs_ohm", text["rs_ohm"]);
    hin_re = number("hin_re", text["hin_re"]);
    hin_im = number("hin_im", text["hin_im"]);
    a1_re = number("a1_re", text["a1_re"]);
    a1_im = number("a1_im", text["a1_im"]);
    a3_re = number("a3_re", text["a3_re"]);
    a3_im = number("a3_im", text["a3_im"]);
    en_v_rthz = number("en_v_rthz", text["en_v_rthz"]);
    ac_gain_db = number("ac_gain_db", text["ac_gain_db"]);
    if (freq_hz <= 0.0) reject($sformatf("%s: key freq_hz: %g is not a positive frequency", path, freq_hz));
    if (rs_ohm <= 0.0) reject($sformatf("%s: key rs_ohm: %g is not a positive resistance", path, rs_ohm));
    if (en_v_rthz < 0.0) reject($sformatf("%s: key en_v_rthz: %g is negative", path, en_v_rthz));
  endtask

  // ---- seeded Gaussian generator ----
  // Spread a small seed over 64 bits (splitmix64), so that seeds 1, 2, 3 start far apart
  function automatic bit [63:0] splitmix(bit [63:0] x);
    x += 64'h9E37_79B9_7F4A_7C15;
    x = (x ^ (x >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    x = (x ^ (x >> 27)) * 64'h94D0_49BB_1331_11EB;
    return x ^ (x >> 31);
  endfunction

  // Step xorshift64* and return a uniform number in (0, 1], never 0 so that ln is finite
  function automatic real uniform(ref bit [63:0] s);
    s ^= s >> 12;
    s ^= s << 25;
    s ^= s >> 27;
    return (real'((s * 64'h2545_F491_4F6C_DD1D) >> 11) + 1.0) / TWO_TO_53;
  endfunction

  initial begin
    string seed_text;
    int seed;
    seed = SEED;
    path = PARAMS;
    if (path == "") void'($value$plusargs("lna_params=%s", path));
    if (path == "") reject("no parameter file: give +lna_params=FILE or the PARAMS parameter");
    if ($value$plusargs("lna_seed=%s", seed_text)) begin
      if (!is_count(seed_text)) reject($sformatf("+lna_seed=%s: not a whole number 0 to 999999999", seed_text));
      seed = seed_text.atoi();
    end
    read_params();
    state = splitmix(64'(seed));
    if (state == 0) state = 64'h9E37_79B9_7F4A_7C15;
    // sigma = en sqrt(FS): I and Q each carry S FS_HZ per sample
    sigma = en_v_rthz * $sqrt(FS_HZ);
    loaded = 1;
  end

  // ---- envelope law, one sample per rising clk ----
  always_ff @(posedge clk) begin
    bit [63:0] s;
    real u1, u2, radius, n_i, n_q, e_i, e_q, vp_i, vp_q, vp2;
    s = state;
    // N: a unit Gaussian pair from two uniforms (Box-Muller)
    u1 = uniform(s);
    u2 = uniform(s);
    radius = $sqrt(-2.0 * $ln(u1));
    n_i = radius * $cos(TWO_PI * u2);
    n_q = radius * $sin(TWO_PI * u2);
    // E' = E + noise_en * N (N scaled to en_v_rthz * sqrt(FS_HZ) per component)
    e_i = emf_i + (noise_en ? sigma * n_i : 0.0);
    e_q = emf_q + (noise_en ? sigma * n_q : 0.0);
    // Vp = hin E'
    vp_i = hin_re * e_i - hin_im * e_q;
    vp_q = hin_re * e_q + hin_im * e_i;
    // |Vp|^2
    vp2 = vp_i * vp_i + vp_q * vp_q;
    state <= s;
    pin_i <= vp_i;
    pin_q <= vp_q;
    // Y = a1 Vp + (3/4) a3 |Vp|^2 Vp
    out_i <= a1_re * vp_i - a1_im * vp_q + 0.75 * vp2 * (a3_re * vp_i - a3_im * vp_q);
    out_q <= a1_re * vp_q + a1_im * vp_i + 0.75 * vp2 * (a3_re * vp_q + a3_im * vp_i);
  end
endmodule
