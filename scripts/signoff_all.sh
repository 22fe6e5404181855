#!/usr/bin/env bash
# Sign-off of every configuration

# Run the drawn blocks' short configurations beside the macro's, whose packet runs set the wall time.
set -u
mkdir -p build/logs
pids=()
configs=()
for config in signoff/*.toml; do
  case $config in *.limits.toml|signoff/tavio.toml) continue ;; esac
  log="build/logs/$(basename "$config" .toml).log"
  echo "signoff run $config (beside the macro, log in $log)"
  signoff run "$config" > "$log" 2>&1 &
  pids+=($!)
  configs+=("$config")
done

# Run the macro in the foreground
status=0
echo "signoff run signoff/tavio.toml"
signoff run signoff/tavio.toml || status=$?

# Collect the drawn blocks
for index in "${!pids[@]}"; do
  config=${configs[$index]}
  code=0
  wait "${pids[$index]}" || code=$?
  echo "== signoff run $config (exit $code)"
  cat "build/logs/$(basename "$config" .toml).log"
  if [ "$code" -ne 0 ] && [ "$status" -eq 0 ]; then
    status=$code
  fi
done
exit "$status"
