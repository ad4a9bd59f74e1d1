* tektrim_tree enable with the drawn blocks extracted, code 00000, out11 disabled and enabled again beside eleven enabled outputs
.include ../ip/tektrimref.sp
.include ../ip/tektrim_decoder.sp
.include tree_enable_body.sp
.end
