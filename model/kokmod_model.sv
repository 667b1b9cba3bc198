// Real-number model of the kokmod loop, one sample per rising edge of clk.
module kokmod_model (
  input  logic       clk,
  input  logic       rst,
  input  real        u,
  input  real        e,
  output logic [7:0] therm,
  output real        d,
  output real        v1,
  output real        v2
);

  // IDEAL COEFFICIENTS
  // The four products that the NTF fixes are exact, and a1 gives a DC gain of one.
  localparam real C1 = 1.5;
  localparam real C2 = 2.2;
  localparam real A1 = 49.0 / 64.0 / (C1 * C2);
  localparam real B1 = 381.0 / 1028.0 / (C1 * C2);
  localparam real G = 1.0 / 64.0 / C1;
  localparam real B2 = 483.0 / 514.0 / C2;
  localparam real B3 = 144.0 / 257.0;
  localparam real VFS = 0.8;

  // PARAMETERS
  real a1_a, a1_b, g, c1_a, c1_b, p1, p2, s1, s2, vfs;
  real offset1, noise1, noise2;
  real b1 [1:4];
  real b2 [1:4];
  real kd_a [1:4];
  real kd_b [1:4];
  real th_a [1:8];
  real th_b [1:8];
  longint seed;
  bit linear;

  // PARAMETER FILE
  real given [string];   // values read from the file
  bit used [string];     // names that the model asked for

  function automatic real pick(string name, real ideal);
    used[name] = 1'b1;
    return given.exists(name) ? given[name] : ideal;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // a decimal number such as -1.5e-3, with nothing after it
  function automatic bit is_number(string word);
    int i = 0;
    int digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && is_digit(word[i])) begin
      i++;
      digits++;
    end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && is_digit(word[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      if (!(i < word.len() && is_digit(word[i]))) return 0;
      while (i < word.len() && is_digit(word[i])) i++;
    end
    return i == word.len();
  endfunction

  task automatic read_parameters(string path);
    int file;
    string line, word;
    string words [$];
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kokmod_model: cannot open parameter file %s", path);
    while ($fgets(line, file) > 0) begin
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);

      // words up to a comment
      words.delete();
      word = "";
      for (int i = 0; i <= line.len(); i++)
        if (i == line.len() || line[i] == "#" || line[i] == " " || line[i] == "\t") begin
          if (word.len() > 0) words.push_back(word);
          word = "";
          if (i < line.len() && line[i] == "#") break;
        end else
          word = {word, string'(line[i])};
      if (words.size() == 0) continue;

      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "kokmod_model: %s: cannot read the line '%s'", path, line);
      value = words[1].atoreal();
      if (!(value > -1.0e300 && value < 1.0e300)) $fatal(1, "kokmod_model: %s: %s is out of range", path, words[0]);
      if (given.exists(words[0])) $fatal(1, "kokmod_model: %s: %s is given twice", path, words[0]);
      given[words[0]] = value;
    end
    $fclose(file);
  endtask

  initial begin
    string path;

    if ($value$plusargs("params=%s", path)) read_parameters(path);

    a1_a = pick("a1_a", A1);
    a1_b = pick("a1_b", A1);
    g = pick("g", G);
    c1_a = pick("c1_a", C1);
    c1_b = pick("c1_b", C1);
    p1 = pick("p1", 1.0);
    p2 = pick("p2", 1.0);
    s1 = pick("s1", 1.0);
    s2 = pick("s2", 1.0);
    vfs = pick("vfs", VFS);
    offset1 = pick("offset1", 0.0);
    noise1 = pick("noise1", 0.0);
    noise2 = pick("noise2", 0.0);
    seed = longint'(pick("seed", 1.0));
    linear = pick("linear", 0.0) != 0.0;
    if (pick("linear", 0.0) != real'(linear)) $fatal(1, "kokmod_model: linear must be 0 or 1");
    for (int j = 1; j <= 4; j++) begin
      b1[j] = pick($sformatf("b1_%0d", j), B1 / 4.0);
      b2[j] = pick($sformatf("b2_%0d", j), B2 / 4.0);
      kd_a[j] = pick($sformatf("kd_a_%0d", j), B3 / C2 * vfs / 4.0);
      kd_b[j] = pick($sformatf("kd_b_%0d", j), B3 / C2 * vfs / 4.0);
    end
    for (int i = 1; i <= 8; i++) begin
      th_a[i] = pick($sformatf("th_a_%0d", i), (i - 4.5) * 0.25 * vfs / C2);
      th_b[i] = pick($sformatf("th_b_%0d", i), (i - 4.5) * 0.25 * vfs / C2);
    end
    if (real'(seed) != pick("seed", 1.0)) $fatal(1, "kokmod_model: seed must be an integer");
    foreach (given[name])
      if (!used.exists(name)) $fatal(1, "kokmod_model: unknown parameter %s", name);
  end

  // NOISE GENERATOR
  // xorshift64* words, two uniforms for each normal through Box-Muller
  function automatic longint unsigned scramble(longint unsigned word);
    word = (word ^ (word >> 30)) * 64'hBF58476D1CE4E5B9;
    word = (word ^ (word >> 27)) * 64'h94D049BB133111EB;
    return word ^ (word >> 31);
  endfunction

  function automatic longint unsigned next_word(longint unsigned word);
    word ^= word >> 12;
    word ^= word << 25;
    word ^= word >> 27;
    return word;
  endfunction

  function automatic real uniform(longint unsigned word);
    return (real'((word * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal(longint unsigned first, longint unsigned second);
    return $sqrt(-2.0 * $ln(uniform(first))) * $cos(6.283185307179586 * uniform(second));
  endfunction

  longint unsigned state;
  longint unsigned word [1:4];
  real noise_in, noise_mid;

  always_comb begin
    word[1] = next_word(state);
    for (int i = 2; i <= 4; i++)
      word[i] = next_word(word[i - 1]);
    noise_in = noise1 * normal(word[1], word[2]);
    noise_mid = noise2 * normal(word[3], word[4]);
  end

  // LOOP
  bit phase_b;          // this sample is a phase-2 sample
  real u_held;          // input of the previous sample, offset and noise included
  real last [1:4];      // unit selects of the previous sample
  real older [1:4];     // unit selects two samples back
  real a1_now, c1_now, dac1, dac2, feedback, v1_next, v2_next, level, y, d_next;
  real th [1:8];
  real select [1:4];
  logic [7:0] decide;

  always_comb begin
    // paths that sampled in the previous phase integrate in this one
    a1_now = phase_b ? a1_a : a1_b;
    c1_now = phase_b ? c1_a : c1_b;

    dac1 = 0.0;
    dac2 = 0.0;
    feedback = 0.0;
    for (int j = 1; j <= 4; j++) begin
      dac1 += b1[j] * (last[j] + older[j]);
      dac2 += b2[j] * (last[j] + older[j]);
      feedback += (phase_b ? kd_b[j] : kd_a[j]) * last[j];
    end

    v1_next = p1 * v1 + s1 * (a1_now * u_held - dac1 - g * v2);
    v2_next = p2 * v2 + s2 * (c1_now * v1 - dac2 + noise_mid);

    // comparators on the passive sum
    level = v2_next * vfs - feedback;
    for (int i = 1; i <= 8; i++) begin
      th[i] = phase_b ? th_b[i] : th_a[i];
      decide[i - 1] = level > th[i];
    end

    // linear mode reads the sum through the mean gain and midpoint of the thresholds
    y = 0.25 * (level - (th[1] + th[8]) / 2.0) / ((th[8] - th[1]) / 7.0);
    for (int j = 1; j <= 4; j++)
      select[j] = linear ? y + e : real'(decide[j + 3]) + real'(decide[j - 1]) - 1.0;
    d_next = linear ? y + e : (select[1] + select[2] + select[3] + select[4]) / 4.0;
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      phase_b <= 1'b0;
      u_held <= 0.0;
      last <= '{default: 0.0};
      older <= '{default: 0.0};
      state <= scramble(seed + 64'h9E3779B97F4A7C15);
      v1 <= 0.0;
      v2 <= 0.0;
      d <= 0.0;
      therm <= 8'h0F;  // zero, every unit at vcm
    end else begin
      phase_b <= !phase_b;
      u_held <= u + offset1 + noise_in;
      older <= last;
      last <= select;
      state <= word[4];
      v1 <= v1_next;
      v2 <= v2_next;
      d <= d_next;
      therm <= decide;
    end

endmodule
