* tektrim_tree enable, code 00000, out11 disabled and enabled again beside eleven enabled outputs
.include ../ip/tektrimref.sp
.include tree_enable_body.sp
.end
