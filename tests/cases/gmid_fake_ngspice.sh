#!/bin/sh
# stands in for ngspice -b: copies $FAKE_RAW to gmid.raw, exits with $FAKE_CODE
echo "Doing analysis at TEMP = ${FAKE_TEMP:-27.000000} and TNOM = 27.000000"
if [ -n "$FAKE_RAW" ]; then
    cp "$FAKE_RAW" gmid.raw
fi
exit "${FAKE_CODE:-0}"
