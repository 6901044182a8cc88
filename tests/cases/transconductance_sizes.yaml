# gm target of the known pair runs
gm_target_ms: 4.0
