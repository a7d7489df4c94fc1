#!/usr/bin/env bash
# ---------------------------------------------------------------------
# decision_devices.sh    Kit device currents for the decision hand check
# ---------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "decision_devices.sh: $*" >&2
    exit 1
}

# ---------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
PDK=${PDK:-sky130A}
library=$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice
[ -f "$library" ] || fail "no combined ngspice library at $library"
command -v ngspice > /dev/null || fail "ngspice is not on PATH"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$scratch/.spiceinit"

# ---------------------------------------------------------------------
# Device deck
# ---------------------------------------------------------------------

# Each device has its own nodes, held at the bias of its phase, and its
# fingers are one instance with m.
cat > "$scratch/devices.sp" <<DECK
puf_sa decision devices at tt, 1.80 V, -40 C
.lib $library tt
.temp -40

* SAE inverter pull-down, SAEB at half swing
Vmisn_gate            misn_gate            0  1.8
Vmisn_drain           misn_drain           0  0.9
Xmisn                 misn_drain           misn_gate            0                    0
+                     sky130_fd_pr__nfet_01v8      w=0.42 l=0.5

* Tail switch while TAIL rises and SAEB still falls
Vmt_rising_source     mt_rising_source     0  1.8
Vmt_rising_gate       mt_rising_gate       0  0.3
Vmt_rising_drain      mt_rising_drain      0  1.45
Xmt_rising            mt_rising_drain      mt_rising_gate       mt_rising_source     mt_rising_source
+                     sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.5  m=4

* Tail switch settled, TAIL 0.1 V below the supply
Vmt_settled_source    mt_settled_source    0  1.8
Vmt_settled_gate      mt_settled_gate      0  0
Vmt_settled_drain     mt_settled_drain     0  1.7
Xmt_settled           mt_settled_drain     mt_settled_gate      mt_settled_source    mt_settled_source
+                     sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.5  m=4

* Input pair side, gate at the kicked bitline, drain at mid-swing
Vm1_source            m1_source            0  1.7
Vm1_body              m1_body              0  1.8
Vm1_gate              m1_gate              0  0.33
Vm1_drain             m1_drain             0  0.7
Xm1                   m1_drain             m1_gate              m1_source            m1_body
+                     sky130_fd_pr__pfet_01v8      w=2    l=0.6  m=4

* Latch PMOS at the switching point
Vm3_source            m3_source            0  1.6
Vm3_body              m3_body              0  1.8
Vm3_gate              m3_gate              0  0.65
Xm3                   m3_gate              m3_gate              m3_source            m3_body
+                     sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  m=2

* Latch NMOS at the switching point
Vm5_gate              m5_gate              0  0.65
Xm5                   m5_gate              m5_gate              0                    0
+                     sky130_fd_pr__nfet_01v8      w=1    l=0.5  m=2

* NOR2 pull-down while LB rises
Vmsetn1_pull_gate     msetn1_pull_gate     0  1.3
Vmsetn1_pull_drain    msetn1_pull_drain    0  0.9
Xmsetn1_pull          msetn1_pull_drain    msetn1_pull_gate     0                    0
+                     sky130_fd_pr__nfet_01v8      w=0.42 l=0.5

* NOR2 pull-down finishing the HQB fall
Vmsetn1_finish_gate   msetn1_finish_gate   0  1.5
Vmsetn1_finish_drain  msetn1_finish_drain  0  0.55
Xmsetn1_finish        msetn1_finish_drain  msetn1_finish_gate   0                    0
+                     sky130_fd_pr__nfet_01v8      w=0.42 l=0.5

* Output buffer pull-up, HQB low
Vmoutp_source         moutp_source         0  1.8
Vmoutp_drain          moutp_drain          0  0.9
Xmoutp                moutp_drain          0                    moutp_source         moutp_source
+                     sky130_fd_pr__pfet_01v8_hvt  w=0.84 l=0.35

.control
op

let misn_id            = @m.xmisn.msky130_fd_pr__nfet_01v8[id]
let misn_gm            = @m.xmisn.msky130_fd_pr__nfet_01v8[gm]
let mt_rising_id       = @m.xmt_rising.msky130_fd_pr__pfet_01v8_hvt[id]
let mt_rising_gm       = @m.xmt_rising.msky130_fd_pr__pfet_01v8_hvt[gm]
let mt_rising_vth      = @m.xmt_rising.msky130_fd_pr__pfet_01v8_hvt[vth]
let mt_settled_id      = @m.xmt_settled.msky130_fd_pr__pfet_01v8_hvt[id]
let mt_settled_gm      = @m.xmt_settled.msky130_fd_pr__pfet_01v8_hvt[gm]
let m1_id              = @m.xm1.msky130_fd_pr__pfet_01v8[id]
let m1_gm              = @m.xm1.msky130_fd_pr__pfet_01v8[gm]
let m1_vth             = @m.xm1.msky130_fd_pr__pfet_01v8[vth]
let m3_id              = @m.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let m3_gm              = @m.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
let m3_vth             = @m.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
let m5_id              = @m.xm5.msky130_fd_pr__nfet_01v8[id]
let m5_gm              = @m.xm5.msky130_fd_pr__nfet_01v8[gm]
let m5_vth             = @m.xm5.msky130_fd_pr__nfet_01v8[vth]
let msetn1_pull_id     = @m.xmsetn1_pull.msky130_fd_pr__nfet_01v8[id]
let msetn1_pull_gm     = @m.xmsetn1_pull.msky130_fd_pr__nfet_01v8[gm]
let msetn1_finish_id   = @m.xmsetn1_finish.msky130_fd_pr__nfet_01v8[id]
let msetn1_finish_gm   = @m.xmsetn1_finish.msky130_fd_pr__nfet_01v8[gm]
let moutp_id           = @m.xmoutp.msky130_fd_pr__pfet_01v8_hvt[id]
let moutp_gm           = @m.xmoutp.msky130_fd_pr__pfet_01v8_hvt[gm]
let moutp_vth          = @m.xmoutp.msky130_fd_pr__pfet_01v8_hvt[vth]

print misn_id misn_gm
print mt_rising_id mt_rising_gm mt_rising_vth
print mt_settled_id mt_settled_gm
print m1_id m1_gm m1_vth
print m3_id m3_gm m3_vth
print m5_id m5_gm m5_vth
print msetn1_pull_id msetn1_pull_gm
print msetn1_finish_id msetn1_finish_gm
print moutp_id moutp_gm moutp_vth
.endc
.end
DECK

# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

status=0
(cd "$scratch" && SPICE_USERINIT_DIR=$scratch ngspice -b devices.sp) > "$scratch/ngspice.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    cat "$scratch/ngspice.log" >&2
    fail "ngspice exited with status $status"
fi

# ngspice also exits 0 when a vector name is wrong, so the count is checked.
figures=$(grep -E '^[a-z0-9_]+ = ' "$scratch/ngspice.log" || true)
count=$(printf '%s\n' "$figures" | grep -c ' = ' || true)
if [ "$count" -ne 23 ]; then
    cat "$scratch/ngspice.log" >&2
    fail "expected 23 figures from the deck, found $count"
fi
printf '%s\n' "$figures"
