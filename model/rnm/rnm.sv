`timescale 1fs/1fs

package rnm;

  localparam real FEMTO = 1e-15;

  string path = "";
  bit checked = 0;

  function automatic real delay(real seconds);
    return seconds / FEMTO;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // plain decimal or exponent form only, because %f takes a leading number and drops the rest
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic string strip_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic void open_check();
    if (path == "" && !$value$plusargs("params=%s", path))
      $fatal(1, "rnm: no parameter file, give +params=FILE");
  endfunction

  // every line of the file is checked once, so a garbled line stops the run even if no block reads it
  function automatic void check_file();
    int fd;
    int count;
    int line_number = 0;
    string line, name, value, extra;
    string seen[$];
    open_check();
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rnm: cannot open parameter file %s", path);
    while ($fgets(line, fd)) begin
      line_number++;
      line = strip_comment(line);
      name = "";
      value = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, value, extra);
      if (name == "") continue;
      if (value == "" || extra != "")
        $fatal(1, "rnm: %s line %0d: expected one name and one value", path, line_number);
      if (!is_number(value))
        $fatal(1, "rnm: %s line %0d: value of %s is not a number: %s", path, line_number, name, value);
      foreach (seen[i])
        if (seen[i] == name) $fatal(1, "rnm: %s line %0d: %s is given twice", path, line_number, name);
      seen.push_back(name);
    end
    $fclose(fd);
    checked = 1;
  endfunction

  function automatic real param(string wanted);
    int fd;
    int count;
    real result;
    string line, name, value;
    if (!checked) check_file();
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rnm: cannot open parameter file %s", path);
    while ($fgets(line, fd)) begin
      line = strip_comment(line);
      name = "";
      value = "";
      count = $sscanf(line, "%s %s", name, value);
      if (name == wanted) begin
        count = $sscanf(value, "%f", result);
        $fclose(fd);
        return result;
      end
    end
    $fclose(fd);
    $fatal(1, "rnm: %s has no value for %s", path, wanted);
    return 0.0;
  endfunction

  function automatic string indexed(string stem, int index);
    return $sformatf("%s_%0d", stem, index);
  endfunction

  function automatic real positive(string wanted);
    real value = param(wanted);
    if (!(value > 0.0)) $fatal(1, "rnm: %s must be positive, is %g", wanted, value);
    return value;
  endfunction

endpackage
