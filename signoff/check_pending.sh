#!/usr/bin/env bash
# ============================================================================
# check_pending.sh  rules on the pending list and an OPEN verdict
# ============================================================================

# usage: check_pending.sh PENDING [NAME VERDICT]
set -u

pending=${1:?usage: check_pending.sh PENDING [NAME VERDICT]}
name=${2:-}
verdict=${3:-}

# Own checks that measure accuracy; such a check may never stand pending.
accuracy_keys=':(reference|arcs)(:|$)|:(offgrid|worst_path|setup_term|timed_paths|aaerd|kit_median)(:|$)'

if [ ! -r "$pending" ]; then
  echo "check_pending: cannot read $pending" >&2
  exit 1
fi

status=0
number=0
while IFS= read -r line || [ -n "$line" ]; do
  number=$((number + 1))
  case "$line" in
    ''|'#'*) continue ;;
  esac
  key=$(printf '%s\n' "$line" | awk '{print $1}')
  reason=$(printf '%s\n' "$line" | sed -E 's/^[^[:space:]]+[[:space:]]*//')

  # Form: a key with at least one colon, then a reason
  if ! printf '%s\n' "$key" | grep -qE '^[^:[:space:]]+(:[^:[:space:]]+)+$' || [ -z "$reason" ]; then
    echo "check_pending: $pending:$number: a row is a key NAME:CHECK[:ITEM] and a reason" >&2
    status=1
    continue
  fi

  if printf '%s\n' "$key" | grep -qE "$accuracy_keys"; then
    echo "check_pending: $pending:$number: accuracy check $key may not stand pending" >&2
    status=1
  fi

  # An OPEN verdict may rest only on tool faults and cells left out
  if [ "${verdict#SIGNOFF OPEN}" != "$verdict" ] && [ "${key%%:*}" = "$name" ]; then
    case "$key" in
      */present) ;;
      *)
        case "$reason" in
          tool:*) ;;
          *)
            echo "check_pending: $pending:$number: $key holds $name open without a 'tool:' reason" >&2
            status=1 ;;
        esac ;;
    esac
  fi
done < "$pending"
exit $status
