* deck that includes a file that is not there
.include model_nowhere.sp
