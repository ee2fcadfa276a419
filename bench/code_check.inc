* the logic's code against the static search on the same devices
.control
let op_code = $kept
let code_diff = code - op_code
echo "op_code = $&op_code"
echo "code_diff = $&code_diff"
.endc
