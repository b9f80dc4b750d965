* fbsw edge operating point
* Runs in the control section with v1want set. Tries the starts in turn and keeps the first that
* passes the check; sets opfail (0 when one passed) and nsok (the start that passed).

* Find the linear operating point
let opfail = 1
foreach ns 0.55 0.6 0.5 0.65
  alterparam nsfrac = $ns
  reset
  op
  .include fbsw_edge_opcheck.spice
  if opfail = 0
    set nsok = $ns
    break
  end
  echo "fbsw_edge: the start at $ns of vdd gave a false operating point, trying another"
end
