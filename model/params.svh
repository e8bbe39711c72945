// SCENARIO PLUSARGS
function automatic int int_arg(input string name, input int fallback);
  int value;
  if (!$value$plusargs({name, "=%d"}, value))
    value = fallback;
  return value;
endfunction

function automatic real real_arg(input string name, input real fallback);
  real value;
  if (!$value$plusargs({name, "=%f"}, value))
    value = fallback;
  return value;
endfunction

function automatic string text_arg(input string name, input string fallback);
  string value;
  if (!$value$plusargs({name, "=%s"}, value))
    value = fallback;
  return value;
endfunction

// PARAMETER FILE
// Lines are `name index value` and '#' starts a comment line. Each line is handed to the
// including module's take_param(), which returns 0 for a name it does not use.
function automatic string params_path();
  string path;
  if (!$value$plusargs("params=%s", path))
    $fatal(1, "model: no parameter file, give +params=PATH");
  return path;
endfunction

function automatic bit is_digit(input byte c);
  return c >= "0" && c <= "9";
endfunction

function automatic bit is_index(input string text);
  if (text.len() == 0)
    return 1'b0;
  for (int i = 0; i < text.len(); i++)
    if (!is_digit(text[i]))
      return 1'b0;
  return 1'b1;
endfunction

// [sign] digits [. digits] [e [sign] digits], with at least one mantissa digit
function automatic bit is_number(input string text);
  int i, digits;
  i = 0;
  digits = 0;
  if (i < text.len() && (text[i] == "+" || text[i] == "-"))
    i++;
  while (i < text.len() && is_digit(text[i])) begin
    i++;
    digits++;
  end
  if (i < text.len() && text[i] == ".") begin
    i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
  end
  if (digits == 0)
    return 1'b0;
  if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
    i++;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    digits = 0;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (digits == 0)
      return 1'b0;
  end
  return i == text.len();
endfunction

// Splits on blanks into at most four words and returns how many it found.
string param_words [4];

function automatic int split_line(input string line);
  int count, start;
  byte c;
  count = 0;
  start = -1;
  for (int i = 0; i <= line.len(); i++) begin
    c = (i < line.len()) ? line[i] : 8'd32;
    if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin    // blank, tab, line feed, carriage return
      if (start >= 0) begin
        if (count < 4)
          param_words[count] = line.substr(start, i - 1);
        count++;
        start = -1;
      end
    end else if (start < 0)
      start = i;
  end
  return count;
endfunction

task automatic read_params(input bit strict);
  string path, line, name, index_text, value_text;
  int    file, count, line_number;

  path = params_path();
  file = $fopen(path, "r");
  if (file == 0)
    $fatal(1, "model: cannot open parameter file %s", path);
  line_number = 0;
  while ($fgets(line, file) > 0) begin
    line_number++;
    count      = split_line(line);
    name       = param_words[0];
    index_text = param_words[1];
    value_text = param_words[2];
    if (count == 0 || name[0] == "#")
      continue;
    if (count != 3)
      $fatal(1, "model: %s line %0d is not `name index value`", path, line_number);
    if (!is_index(index_text))
      $fatal(1, "model: %s line %0d has a bad index '%s'", path, line_number, index_text);
    if (!is_number(value_text))
      $fatal(1, "model: %s line %0d has a bad value '%s'", path, line_number, value_text);
    if (!take_param(name, index_text.atoi(), value_text.atoreal()) && strict)
      $fatal(1, "model: %s line %0d has an unknown name '%s'", path, line_number, name);
  end
  $fclose(file);
endtask
