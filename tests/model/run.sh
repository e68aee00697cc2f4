#!/usr/bin/env bash
# checks of the real-number lane model in Icarus, where a check that cannot run fails
set -u

out=build/model-test
base=tests/cases/logic/nominal.params
sources="model/lane_params.sv model/ring_vco.sv model/transmitter.sv model/retiming.sv model/front_end.sv
  model/dfe_latch.sv model/dfe_mux.sv model/bank.sv model/phase_detector.sv model/vi_stage.sv
  model/loop_filter.sv model/alignment.sv model/lane_checks.sv model/lane_model.sv"
failed=0

command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "model-test: iverilog or vvp missing"; exit 1; }
mkdir -p "$out"

build() {
  iverilog -g2012 -o "$out/$1.vvp" $sources "tests/model/$1.sv" || { echo "model-test: $1 does not compile"; failed=$((failed + 1)); return 1; }
}

# a run passes only with its pass line and a zero exit
expect_pass() {
  local bench=$1 params=$2 name=$3
  shift 3
  if vvp -n "$out/$bench.vvp" "+params=$params" "$@" >"$out/$name.log" 2>&1 && grep -q "pass$" "$out/$name.log"; then
    grep -v "^ *Time:" "$out/$name.log" | grep -v "finish called"
  else
    cat "$out/$name.log"
    echo "model-test: $name failed"
    failed=$((failed + 1))
  fi
}

# a bad parameter file must stop the model with its message
expect_fatal() {
  local params=$1 message=$2
  if vvp -n "$out/pump_tb.vvp" ${params:+"+params=$params"} >"$out/fatal.log" 2>&1; then
    echo "model-test: ${params:-no file} was accepted"
    failed=$((failed + 1))
  elif grep -q "$message" "$out/fatal.log"; then
    echo "refused ${params:-no file}: $message"
  else
    cat "$out/fatal.log"
    echo "model-test: ${params:-no file} stopped without \"$message\""
    failed=$((failed + 1))
  fi
}

if build fixed_codes_tb; then
  expect_pass fixed_codes_tb "$base" fixed_codes
  for case in half_bit_late data_fast_100ppm; do
    cat "$base" "tests/cases/model/$case.params" >"$out/$case.params"
    expect_pass fixed_codes_tb "$out/$case.params" "fixed_codes_$case" +check_ns=500
  done
fi
build pump_tb && expect_pass pump_tb "$base" pump
if build threshold_tb; then
  expect_pass threshold_tb "$base" threshold_zero_negative
  cat "$base" tests/cases/model/h1_zero_positive.params >"$out/h1_zero_positive.params"
  expect_pass threshold_tb "$out/h1_zero_positive.params" threshold_zero_positive
fi

if build bank_tb; then
  expect_pass bank_tb "$base" bank_first_bit_0
  cat "$base" tests/cases/model/first_bit_5.params >"$out/first_bit_5.params"
  expect_pass bank_tb "$out/first_bit_5.params" bank_first_bit_5
fi

if [ -f "$out/pump_tb.vvp" ]; then
  expect_fatal "" "no parameter file"
  expect_fatal tests/cases/model/absent.params "cannot open"
  for case in unknown_name:"unknown name tx_pbrs" garbled_value:"is not a number" \
              missing_index:"takes 3 words" cursor_range:"unknown name cursor_12"; do
    cat "$base" "tests/cases/model/${case%%:*}.params" >"$out/${case%%:*}.params"
    expect_fatal "$out/${case%%:*}.params" "${case#*:}"
  done
  grep -v "^d_pd_ps" "$base" >"$out/missing_name.params"
  expect_fatal "$out/missing_name.params" "d_pd_ps is missing"
  grep -v "^vi_gm_s 2 " "$base" >"$out/missing_entry.params"
  expect_fatal "$out/missing_entry.params" "vi_gm_s lacks entries"
  grep -v "^cursor_3 5 " "$base" >"$out/missing_point.params"
  expect_fatal "$out/missing_point.params" "cursor 3 lacks points"
fi

echo "model-test: $failed failed"
[ "$failed" -eq 0 ]
