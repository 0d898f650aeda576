name: broken
function: [buf
