# Independent bench: the fixed list

Every entry of every clocked cell's Liberty at every corner, each at one fixed index point (`irqsync_xbench/fixed.py` says which and why), simulated by the independent bench and judged by `irqsync_xbench/compare.py`. One file per cell and corner in `reports/xbench/`; `tests/test_xbench.py` holds them to the committed Liberty (sha256) and re-simulates a fixed subset of their points. Remake: `make xbench`.

| cell | corner | points | OK | FAIL | Liberty sha256 | run |
|---|---|---|---|---|---|---|
| irqsync_dff_x1 | fast | 38 | 38 | 0 | `3303c108cff3fce2` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners fast --report reports/xbench --jobs 2 --run-dir /tmp/xb_fast` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18 |
| irqsync_dff_x1 | slow | 38 | 37 | 1 | `afc82ec2210c6b18` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners slow --report reports/xbench --jobs 2 --run-dir /tmp/xb_slow` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18 |
| irqsync_dff_x1 | typ | 38 | 38 | 0 | `43a9cb05e27611a0` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners typ --report reports/xbench --jobs 2 --run-dir /tmp/xb_typ` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18 |
| irqsync_dff_x2 | fast | 38 | 38 | 0 | `e93caecf71596be5` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners fast --report reports/xbench --jobs 2 --run-dir /tmp/xb_fast` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18 |
| irqsync_dff_x2 | slow | 38 | 36 | 2 | `cf9f40d33efc1299` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners slow --report reports/xbench --jobs 2 --run-dir /tmp/xb_slow` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18 |
| irqsync_dff_x2 | typ | 38 | 37 | 1 | `6933952c738fa5b6` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners typ --report reports/xbench --jobs 2 --run-dir /tmp/xb_typ` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18 |
| irqsync_redge | fast | 60 | 60 | 0 | `f7713d6fb7a8a83b` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_redge | slow | 60 | 58 | 2 | `1ca2d81016def571` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_redge | typ | 60 | 60 | 0 | `64815f1035aae725` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_reqack_ack | fast | 74 | 74 | 0 | `9e6beef62410914b` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_reqack_ack | slow | 74 | 67 | 7 | `87ddc1652324238c` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_reqack_ack | typ | 74 | 74 | 0 | `f324a61839eb5521` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_reqack_req | fast | 114 | 114 | 0 | `a86a26956d7c1e72` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_reqack_req | slow | 114 | 114 | 0 | `203f83fbe05cc390` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_reqack_req | typ | 114 | 114 | 0 | `71485366aa788747` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync2_h | fast | 35 | 35 | 0 | `3242cb6836d52dac` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync2_h | slow | 35 | 35 | 0 | `5fefafe54c33c9de` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync2_h | typ | 35 | 35 | 0 | `63a6ff91c62fc101` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync2_l | fast | 35 | 35 | 0 | `c0336016ae39dae1` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync2_l | slow | 35 | 35 | 0 | `a0bb65f416aeba1a` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync2_l | typ | 35 | 35 | 0 | `5c403ac61e6fcf0d` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync3_h | fast | 35 | 35 | 0 | `bc7516d6cd91da4f` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync3_h | slow | 35 | 35 | 0 | `10afcc746225450c` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync3_h | typ | 35 | 35 | 0 | `b9b8ff4851303d04` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync3_l | fast | 35 | 35 | 0 | `b38d6b48f8264181` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync3_l | slow | 35 | 35 | 0 | `b541aead10690c77` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_rstsync3_l | typ | 35 | 35 | 0 | `7a817d85a8b5d192` | `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17 |
| irqsync_sync2r_x1 | fast | 60 | 60 | 0 | `d50f5c6e6ec249a3` | `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` at commit 003bb9d791c57ef5e0529c2b3edbcf0cce5164e3 (with uncommitted changes), 2026-12-20 |
| irqsync_sync2r_x1 | slow | 60 | 58 | 2 | `39073c18aff528b8` | `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` at commit 003bb9d791c57ef5e0529c2b3edbcf0cce5164e3 (with uncommitted changes), 2026-12-20 |
| irqsync_sync2r_x1 | typ | 60 | 59 | 1 | `1565fd10cbcd6971` | `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` at commit 003bb9d791c57ef5e0529c2b3edbcf0cce5164e3 (with uncommitted changes), 2026-12-20 |
| irqsync_sync2r_x2 | fast | 60 | 60 | 0 | `e6d0fbd6360ee153` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync2r_x2 | slow | 60 | 58 | 2 | `404b9ab096a4347e` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_sync2r_x2 | typ | 60 | 59 | 1 | `23ba3f84137c6771` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync2s_x1 | fast | 60 | 60 | 0 | `82e966b5758ec00b` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync2s_x1 | slow | 60 | 60 | 0 | `21d7ef36fe878a5c` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_sync2s_x1 | typ | 60 | 60 | 0 | `0d55b68d0f609156` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync2s_x2 | fast | 60 | 60 | 0 | `999aa9c456dc6383` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync2s_x2 | slow | 60 | 59 | 1 | `01da77442a84788e` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_sync2s_x2 | typ | 60 | 60 | 0 | `702aefb8ae88eb64` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3r_x1 | fast | 60 | 60 | 0 | `fac6b3ea8e46d974` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3r_x1 | slow | 60 | 59 | 1 | `31459582d10bcd53` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_sync3r_x1 | typ | 60 | 60 | 0 | `a454426267185ba1` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3r_x1_dh | fast | 60 | 60 | 0 | `a5583d4610f8e0bf` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3r_x1_dh | slow | 60 | 60 | 0 | `1eb131adf557bf84` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_sync3r_x1_dh | typ | 60 | 60 | 0 | `be7d4bca4eaddc93` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3r_x2 | fast | 60 | 60 | 0 | `dd55c0c5a54dbd32` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3r_x2 | slow | 60 | 60 | 0 | `50e1afffe0ed2852` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_sync3r_x2 | typ | 60 | 58 | 2 | `7d0dd8b601232b07` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3s_x1 | fast | 60 | 60 | 0 | `6d856828aaa82b7d` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3s_x1 | slow | 60 | 60 | 0 | `8e99df881214b873` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_sync3s_x1 | typ | 60 | 60 | 0 | `3941e7a88b67efad` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3s_x2 | fast | 60 | 60 | 0 | `7cbabc034db45c09` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_sync3s_x2 | slow | 60 | 60 | 0 | `79f2174bd7932656` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_sync3s_x2 | typ | 60 | 60 | 0 | `6da2216131588203` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_togglesync | fast | 60 | 60 | 0 | `b9d9a27562304b01` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |
| irqsync_togglesync | slow | 60 | 60 | 0 | `a95eaab011d18b83` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17 |
| irqsync_togglesync | typ | 60 | 60 | 0 | `04b6baca5e78f192` | `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17 |

3192 points, 3169 OK, 23 FAIL (each FAIL has its row in `reports/not_met.md`).

Largest deviation per entry type and corner (share of its limit):

| entry type | corner | largest deviation | limit there | share of limit | point |
|---|---|---|---|---|---|
| capacitance | fast | 0.01592 fF | 0.0915 fF | 17% | irqsync_reqack_req RESET_B capacitance |
| capacitance | slow | -0.01407 fF | 0.1035 fF | 14% | irqsync_sync2r_x2 CLK capacitance fall |
| capacitance | typ | -0.008192 fF | 0.08826 fF | 9% | irqsync_sync3r_x1_dh RESET_B capacitance fall |
| cell_leakage_power | fast | -0.067 pW | 33.91 pW | 0% | irqsync_sync3r_x1_dh (cell) cell_leakage_power |
| cell_leakage_power | slow | -48.22 pW | 117.3 pW | 41% | irqsync_reqack_ack (cell) cell_leakage_power |
| cell_leakage_power | typ | - | - | - | irqsync_sync3r_x2 (cell) cell_leakage_power |
| constraint | fast | -2.402 ps | 5.505 ps | 44% | irqsync_reqack_req SEND<-CLK hold_rising constraint rise @ (3e-10, 3e-10) |
| constraint | slow | 27.71 ps | 26.85 ps | 103% | irqsync_sync2r_x1 D<-CLK hold_rising constraint rise @ (3e-10, 3e-10) |
| constraint | typ | 2.424 ps | 5.738 ps | 42% | irqsync_sync3r_x1_dh D<-CLK setup_rising constraint rise @ (3e-10, 3e-10) |
| delay | fast | 1.466 ps | 17.45 ps | 8% | irqsync_reqack_ack ACK<-CLK rising_edge delay fall @ (4e-10, 1e-13) |
| delay | slow | -6.603 ps | 50.38 ps | 13% | irqsync_redge P<-CLK rising_edge delay fall @ (4e-10, 1e-13) |
| delay | typ | 1.8 ps | 28.79 ps | 6% | irqsync_togglesync P<-CLK rising_edge delay fall @ (4e-10, 1e-13) |
| internal_power | fast | -0.2045 fJ | 0.2151 fJ | 95% | irqsync_rstsync3_l RST_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10) |
| internal_power | slow | 2.436 fJ | 1.337 fJ | 182% | irqsync_redge P<-CLK internal_power fall @ (4e-10, 1e-13) |
| internal_power | typ | -0.2132 fJ | 0.206 fJ | 104% | irqsync_sync2r_x1 RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10) |
| leakage_power | fast | -0.159 pW | 29.28 pW | 1% | irqsync_sync3r_x1_dh (cell) leakage_power when CLK&D&Q&RESET_B |
| leakage_power | slow | -198.5 pW | 117.1 pW | 169% | irqsync_reqack_ack (cell) leakage_power when ACK&!CLK&!REQ&RESET_B&!VALID |
| leakage_power | typ | - | - | - | irqsync_sync3r_x2 (cell) leakage_power when !CLK&D&Q&RESET_B |
| max_capacitance | fast | -0.048 fF | 3.82 fF | 1% | irqsync_reqack_ack VALID max_capacitance |
| max_capacitance | slow | - | - | - | irqsync_redge P max_capacitance |
| max_capacitance | typ | -0.4166 fF | 3.347 fF | 12% | irqsync_sync3r_x1_dh Q max_capacitance |
| max_transition | fast | 10.34 ps | 11.1 ps | 93% | irqsync_sync2s_x2 D max_transition |
| max_transition | slow | 2.971 ps | 19.12 ps | 16% | irqsync_sync2s_x1 D max_transition |
| max_transition | typ | 8.598 ps | 13.44 ps | 64% | irqsync_sync2s_x1 D max_transition |
| min_pulse_width | fast | -12.03 ps | 15.6 ps | 77% | irqsync_sync2r_x2 RESET_B min_pulse_width fall @ (5e-11) |
| min_pulse_width | slow | -30.27 ps | 14.35 ps | 211% | irqsync_dff_x2 CLK min_pulse_width rise @ (5e-11) |
| min_pulse_width | typ | -18.63 ps | 11 ps | 169% | irqsync_dff_x2 CLK min_pulse_width rise @ (5e-11) |
| minimum_period | fast | -6.29 ps | 17.02 ps | 37% | irqsync_sync2s_x2 CLK minimum_period |
| minimum_period | slow | -20.63 ps | 33.43 ps | 62% | irqsync_sync2s_x2 CLK minimum_period |
| minimum_period | typ | 8.146 ps | 18.19 ps | 45% | irqsync_dff_x2 CLK minimum_period |
| transition | fast | 0.46 ps | 2.23 ps | 21% | irqsync_reqack_ack ACK<-RESET_B clear transition fall @ (2e-11, 1e-15) |
| transition | slow | 3 ps | 25.22 ps | 12% | irqsync_reqack_ack ACK<-CLK rising_edge transition fall @ (4e-10, 1e-13) |
| transition | typ | 1.8 ps | 15.58 ps | 12% | irqsync_reqack_ack ACK<-CLK rising_edge transition fall @ (4e-10, 1e-13) |
