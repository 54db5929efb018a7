* Vtune trim code chosen by the trim search at typical and 27 C (make trim)
.param trim_code=15
vtrim0 trim0 0 {vddd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3 0 {vddd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim4 0 {vddd*(floor(trim_code/16)-2*floor(trim_code/32))}
