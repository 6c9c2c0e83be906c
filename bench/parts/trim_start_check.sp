* Written by scripts/trim_nodesets.tcl from bench/trim.sp; do not edit.
let start_stale = 0
let start_error = v(ctap)[0] - 1.898
if abs(start_error) gt 0.1
  echo "trim: ctap starts $&start_error V away from its nodeset of 1.898 V"
  let start_stale = 1
end
let start_error = v(vtail)[0] - 0.5523
if abs(start_error) gt 0.1
  echo "trim: vtail starts $&start_error V away from its nodeset of 0.5523 V"
  let start_stale = 1
end
let start_error = v(idac1)[0] - 0.6687
if abs(start_error) gt 0.1
  echo "trim: idac1 starts $&start_error V away from its nodeset of 0.6687 V"
  let start_stale = 1
end
let start_error = v(rxp)[0] - 1.887
if abs(start_error) gt 0.1
  echo "trim: rxp starts $&start_error V away from its nodeset of 1.887 V"
  let start_stale = 1
end
let start_error = v(rxn)[0] - 1.887
if abs(start_error) gt 0.1
  echo "trim: rxn starts $&start_error V away from its nodeset of 1.887 V"
  let start_stale = 1
end
let start_error = v(ckp)[0] - 1.894
if abs(start_error) gt 0.1
  echo "trim: ckp starts $&start_error V away from its nodeset of 1.894 V"
  let start_stale = 1
end
let start_error = v(ckn)[0] - 1.894
if abs(start_error) gt 0.1
  echo "trim: ckn starts $&start_error V away from its nodeset of 1.894 V"
  let start_stale = 1
end
let start_error = v(eqp)[0] - 2.1
if abs(start_error) gt 0.1
  echo "trim: eqp starts $&start_error V away from its nodeset of 2.1 V"
  let start_stale = 1
end
let start_error = v(eqn)[0] - 2.1
if abs(start_error) gt 0.1
  echo "trim: eqn starts $&start_error V away from its nodeset of 2.1 V"
  let start_stale = 1
end
