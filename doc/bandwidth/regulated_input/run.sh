#!/bin/sh
set -e
export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
cd "$(dirname "$0")/../../.."
PYTHONPATH=. python3 doc/bandwidth/regulated_input/size.py > doc/bandwidth/regulated_input/size.txt
PYTHONPATH=. python3 doc/bandwidth/regulated_input/run.py landed first second
