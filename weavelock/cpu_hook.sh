# BASH_ENV hook of weavelock.cputime: writes the CPU time of every `bash -c` command at its exit.
# signoff starts each bench command as `bash -e -o pipefail -c COMMAND`, so each gets one record.
# An EXIT trap also keeps bash from exec'ing the command in place of itself, so its children are waited for.
if [ -n "${BASH_EXECUTION_STRING:-}" ] && [ -n "${CPU_TIMES_DIR:-}" ]; then
    CPU_TIMES_START=$EPOCHREALTIME
    trap '{
        printf "dir\t%s\ncorner\t%s\npwd\t%s\nstart\t%s\nend\t%s\ncommand\t%s\n" "${SIGNOFF_DIR:-}" "${SIGNOFF_CORNER:-}" \
            "$PWD" "$CPU_TIMES_START" "$EPOCHREALTIME" "${BASH_EXECUTION_STRING//$'"'"'\n'"'"'/ }"
        times
    } > "$CPU_TIMES_DIR/times.$BASHPID.${EPOCHREALTIME/./}"' EXIT
fi
