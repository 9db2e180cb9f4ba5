#!/bin/sh
# stands in for ngspice -b: prints $FAKE_LINE and exits with $FAKE_CODE, writing no results
echo "Circuit: * kaoina transfer"
if [ -n "$FAKE_LINE" ]; then
    echo "$FAKE_LINE"
fi
exit "${FAKE_CODE:-0}"
