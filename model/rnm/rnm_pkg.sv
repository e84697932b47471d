// Parameter file and exact linear solution shared by the real-number models.
`timescale 1ns/1fs
package rnm_pkg;

  // PARAMETER FILE
  // One "key value" pair a line. Values are in SI units (s, Hz, V, A, ohm, F).
  real values[string];
  bit loaded = 0;

  function automatic void load(string path);
    int fd;
    int n;
    string key;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rnm_pkg: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", key, value);
      if (n == 2) values[key] = value;
      else if (n > 0) $fatal(1, "rnm_pkg: unreadable line near %s in %s", key, path);
    end
    $fclose(fd);
    loaded = 1;
  endfunction

  function automatic void ensure_loaded();
    string path;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rnm_pkg: no +params=FILE given");
    load(path);
  endfunction

  function automatic real get(string key);
    ensure_loaded();
    if (!values.exists(key)) $fatal(1, "rnm_pkg: parameter %s is missing", key);
    return values[key];
  endfunction

  function automatic bit has(string key);
    ensure_loaded();
    return values.exists(key);
  endfunction

endpackage
